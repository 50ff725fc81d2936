# Dolmen-thermo

Dolmen-thermo is a temperature-sensing channel for a wearable patch chip, designed at transistor level on SKY130. A cascoded dual-threshold cell (nfet_01v8_lvt against nfet_01v8, with a pfet_01v8 mirror) makes a voltage Vs that falls by about 0.92 mV/C. A two-stage Miller op-amp in non-inverting gain amplifies Vs against a tap of a res_high_po string on the reference vref. The range pin selects the gain and five trim pins select the tap, so one trim code at 37 C sets the offset of both ranges. Range 0 covers the die from 0 to 70 C and range 1 covers body temperature from 25 to 45 C. The output drives the 2 pF sampling capacitor of the next converter through 1 kOhm.

    Vout = G * Vs - (G - 1) * Vtap        G = (R_L + R_s) / (R_below + R_s)

    iref --> cascode_bias --vcn,vcp,vbn--> thermo_cell --Vs--> (+) opamp ---+--> vout --1k--2p--> ADC
                 (start-up leg)            (thermo_core)         (-)        |
    vref --> trim_string --32 taps--> tap_mux --Vtap--> gain_ladder <-------+
    trim[4:0], range --> pin_pulls, trim_decoder --sel[31:0], rsel, rselb--> tap_mux, gain_ladder

## Results

Every figure below comes from the schematic (no block is drawn yet), from one run of `signoff run signoff/thermo.toml` (within `.ci/run` on a clean clone) at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, resistors and capacitors high) and ff_hot (1.98 V, 70 C, low). The benches that read at 37 C set the die temperature themselves. The loop bench measures both loops at 37 C, and the startup bench starts range 1 at 37 C, where range 1 is inside its output window. Mismatch rows use 30 fixed seeds at each corner. The limits are the specification's.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| reading error at 37 C after the in-circuit trim, both ranges (function) | 0.6 C at tt, 1.2 C | 0.220 C | 0.169 C | 0.312 C |
| range-0 nonlinearity, end-point line over 0 to 70 C (linearity) | 0.8 C | 2.26 C, missed | 2.06 C, missed | 2.43 C, missed |
| largest trim step at 37 C, range 1 (trim) | 0.6 C | 0.550 C | 0.540 C | 0.560 C |
| error over 25 to 45 C after trim at 37 C, range 1 (trim) | 1.2 C | 0.230 C | 0.210 C | 0.234 C |
| code that nulls the 37 C error, mean and 3 sigma of 30 seeds (untrimmed) | 0 to 31 | 15.5 +- 5.6 | 19.6 +- 5.6 | 11.5 +- 5.5 |
| untrimmed sigma at 37 C, op-amp offset included, 30 seeds (untrimmed) | 1.5 C | 1.01 C | 1.00 C | 1.01 C |
| output shift at 37 C from 1.62 to 1.98 V, range 1 (supply) | 0.4 C | 0.078 C | 0.091 C | 0.080 C |
| output span, range 0 (span) | at least 0.8 V | 0.910 V | 0.908 V | 0.912 V |
| output span, range 1 (span) | at least 0.8 V | 0.886 V | 0.877 V | 0.891 V |
| end outputs inside the gain stage's swing (span) | at least 0 V at ss_cold | 0.202 V | 0.088 V | 0.200 V |
| phase margin, the lower of the op-amp loop and the follower loop (loop) | 55 deg | 65.2 deg | 72.4 deg | 58.1 deg |
| op-amp loop alone, range 0 and range 1 (loop) | | 72.6 and 85.1 deg | 73.4 and 85.3 deg | 71.6 and 84.7 deg |
| settling to 0.1 C after a 10 us ramp from all nodes at zero, range 0 (startup) | 200 us | 49.9 us | 51.5 us | 49.7 us |
| the same, range 1 with the die at 37 C, worst of the ramps and the off-state start (startup) | 200 us | 92.4 us | 102.1 us | 83.0 us |
| vout with iref absent (startup) | at least 1.45 V (own check) | 1.798 V | 1.618 V | 1.978 V |
| power from the supply and both references (power) | 80 uW at tt | 48.2 uW | | |

The range-1 start-up row takes the worst of four cases: the ramp at the corner's supply, the ramp at 1.98 V, iref arriving 100 us late, and a start from the cell's off state with the supply up (at tt: 77.1, 70.8, 76.0 and 92.4 us). Its figures come from `signoff sim signoff/thermo.toml startup --corner C` at each corner, run after range 1 moved to 37 C, and the other rows are unchanged by that move. At 0 C and 70 C range 1 had settled onto a clipped rail, which gave the earlier 62.9 us at ss_cold and 14.9 us at ff_hot. The phase-margin rows are set by the follower loop at every corner.

Rows still open, and parts not built yet, are listed in `signoff/pending` with their reasons. The range-0 nonlinearity misses its limit at every corner (2.1 to 2.4 C against 0.8 C), and doc/design_notes.rst records the attempts so far. The Verilog-A model, the logic bench and flow, the drawn core and three planted faults are not built yet.

## Pins

| pin | direction | level | default when open |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | |
| vss | supply | 0 V | |
| vref | input | 1.2 V reference, about 10 uA into the string | |
| iref | input | 2 uA reference current into the pin | with iref missing, vout goes to the top rail (1.6 V or more) |
| trim0 to trim4 | input | CMOS levels, static | code 16 (trim4 high, the others low) |
| range | input | CMOS level, static; 0 is 0 to 70 C, 1 is 25 to 45 C | range 0 |
| vout | output | 0.25 to 1.35 V, into 1 kOhm and 2 pF | |

The open-pin pulls draw below 0.21 uA when a pin is driven against them at ff_hot. The tap sits at about 0.685 of vref, so each mV of vref error moves the tap by 0.685 mV and uses about 1.35 trim codes of 0.508 mV. The design point leaves 1.9 C (about 3.5 codes) of the trim range at the worst corner after the corner shift and three sigma of mismatch (tools/design_point.py, schematic with ideal bias), so vref must hold within about 2.5 mV (0.2 %) of 1.2 V.

The nominal transfer lines of the datasheet are in `benches/transfer.inc`. Both pass through (35 C, 0.8222 V) with slopes of -13.005 mV/C in range 0 and -44.299 mV/C in range 1 (`make transfer`, tt, schematic). A reading is 35 C + (Vout - 0.8222 V) / slope.

## Using the project

The project needs ngspice, Yosys, the SKY130 kit under `PDK_ROOT`, Python 3 with numpy and pytest, and the installed sign-off command `signoff`. The sign-off command is the project's sign-off. A run is signed off only when its last line is `SIGNOFF PASS`. `SIGNOFF OPEN` means every failing item is on the pending list.

    make typical      # the main job: the whole channel at tt, trim and reading of both ranges
    make check        # the test command: build the decoder netlist, run the tests, then signoff run on every configuration

`make tables` rebuilds the device tables, the design point and the plot doc/vs_temperature.png (it also needs matplotlib), `make transfer` prints the constants of the nominal lines, and `make decoder` synthesises the trim decoder and writes its gate netlist as SPICE in build/. CI runs `.ci/run`, which installs what it uses, prints signoff/pending and calls `make check`. Two whole runs of `.ci/run` on a clean clone with an empty HOME and 8 cores printed `ci time: 376 s` and `ci time: 381 s` (about 6 minutes); earlier runs on other machines of the same kind took up to 16 minutes (968 s). Most of it is the sign-off run.

`make crossings` runs the short block benches (core Vs, follower loop and start-up, op-amp DC and loop, tap DC) once at each corner of benches/blocks/crossings.toml, one simulation at a time, and prints one table a bench. It is not part of CI. Its corners cross process, supply, temperature and passives within the specification's ranges.

| corner | process | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| slow_hot | ss | 1.62 V | 70 C | typical |
| fast_cold | ff | 1.98 V | 0 C | typical |
| fast_hot_low_supply | ff | 1.62 V | 70 C | typical |
| slow_passives_low | ss | 1.62 V | 0 C | low |
| fast_passives_high | ff | 1.98 V | 70 C | high |

## Layout of the repository

| folder | content |
|---|---|
| spice | one subcircuit a block; `thermo_channel.spice` (the open channel, whose two loops close at its pins, and thermo_channel, which closes them) and `thermo_core.spice` are the levels above |
| rtl | the trim decoder and its synthesis script |
| benches | the channel benches of the sign-off run, the nominal lines and the pin drive |
| benches/blocks | design-time block benches, run with `signoff sim benches/blocks/NAME.toml BENCH --corner C`, and the crossing corners of `make crossings` |
| tools | table and design-point scripts, netlist generators, the decoder netlist writer |
| tests | tests of the project's own measurements and scripts; `tests/cases` holds their inputs, `tests/faults` the planted faults |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design notes, design review |
