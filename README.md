# Dolmen-thermo

Dolmen-thermo is a temperature-sensing channel for a wearable patch chip, designed at transistor level on SKY130. A cascoded dual-threshold cell (nfet_01v8_lvt against nfet_01v8, with a pfet_01v8 mirror) makes a voltage Vs that falls by about 0.97 mV/C, from 0.71 V at 0 C to 0.64 V at 70 C (`signoff sim benches/blocks/core.toml vs --corner tt`, schematic core). A two-stage op-amp with cascode compensation, in non-inverting gain, amplifies Vs against a tap of a res_high_po string on the reference vref. An RC filter of about 25 kHz before its signal input keeps the supply ripple that Vs carries off the output. The range pin selects the gain and five trim pins select the tap, so one trim code at 37 C sets the offset of both ranges. Range 0 covers the die from 0 to 70 C and range 1 covers body temperature from 25 to 45 C. The output drives the 2 pF sampling capacitor of an on-chip single-slope converter through 1 kOhm. The converter times one ramp against Vlo, Vout and Vhi, two taps of the same string and the output, all sampled on that capacitor, and its control logic turns the three counts into an 11-bit code ratiometric to vref. With enable low the IP sleeps, and a start pulse wakes the channel, waits 128 us for it to settle, converts, raises done and returns it to sleep. The core (the cell and its bias) is drawn, and every channel figure is simulated on its extraction. The converter is a first cut on schematics, with no layout yet. A Verilog-A model of the channel agrees with the transistors within 0.15 C at every corner (the CI run below), and doc/datasheet.rst is the channel's reference manual.

    Vout = G * Vs - (G - 1) * Vtap        G = (R_L + R_s) / (R_below + R_s)

    code = 1024 * (N_in - N_lo) / (N_hi - N_lo)        Vout = Vlo + code * (Vhi - Vlo) / 1024

    iref --> power_switch --> cascode_bias --vcn,vcp,vbn--> thermo_cell --Vs--> (+) opamp ---+--> vout
                              (start-up leg)            (thermo_core)         (-)        |       |
    vref --> power_switch --> trim_string --32 taps--> tap_mux --Vtap--> gain_ladder <--+       |
                              trim_string --Vlo, Vhi------------------------------+             |
    trim[4:0], range --> pin_pulls, trim_decoder --sel[31:0], rsel, rselb         |             |
                                                                                  v             v
                      vbn --> slope_ramp --ramp--Cr--+        slope_sampler (1k, Cs 2p, switches)
                                                     +--top--> slope_comparator --cmp--+
    clk, rst_n, enable, start --> slope_control --wake, az, sample, sel, rst-----------+--> done, code[10:0]

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 9b6b269, with an empty HOME and 8 cores (exit 0): `signoff run signoff/thermo.toml` (SIGNOFF OPEN: 34 of 37 rows met, the three conv_flow rows of the converter pending as not built yet, 5 of 5 faults caught) and `signoff run signoff/thermo_core.toml` (SIGNOFF PASS). Only a last line of SIGNOFF PASS is signed off, so the channel with its converter is not signed off yet. The core is extracted from its layout (Magic, capacitance only) and the other blocks are schematics with junction areas and estimated wire loads, at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, resistors and capacitors high) and ff_hot (1.98 V, 70 C, low). The sign-off table labels these rows "on the schematic" because the op-amp, string, ladder, logic and every converter block stay schematic. The converter rows run the control logic's RTL in Icarus through d_cosim. The benches that read at 37 C set the die temperature themselves. The loop bench measures range 0 at the corner's temperature, range 1 at 25 and 45 C at the trim code and the follower loop at 37 C, and the startup bench starts range 1 at 37 C, where range 1 is inside its output window, and range 0 at the corner's temperature. Mismatch rows use 30 fixed seeds at each corner, whose sigma carries a standard error of about 13 %. The limits are the specification's. doc/datasheet.rst gives every figure with its source and its curves.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| reading error at 37 C after the in-circuit trim, both ranges (function) | 0.6 C at tt, 1.2 C | 0.239 C | 0.0484 C | 0.1 C |
| range-0 nonlinearity, end-point line over 0 to 70 C (linearity) | 0.8 C | 0.136 C | 0.409 C | 0.355 C |
| largest trim step at 37 C, range 1 (trim) | 0.6 C | 0.552 C | 0.545 C | 0.562 C |
| error over 25 to 45 C after trim at 37 C, range 1 (trim) | 1.2 C | 0.304 C | 0.363 C | 0.249 C |
| code that nulls the 37 C error, mean - 3 sigma to mean + 3 sigma of 30 seeds (untrimmed) | 0 to 31 | 11.2 to 22.9 | 11.3 to 23.6 | 9.3 to 20.3 |
| untrimmed sigma at 37 C, op-amp offset included, 30 seeds (untrimmed) | 1.5 C | 1.07 C | 1.12 C | 1.03 C |
| output shift at 37 C from 1.62 to 1.98 V, range 1 (supply) | 0.4 C | 0.027 C | 0.031 C | 0.025 C |
| output span, range 0 (span) | at least 0.8 V | 0.913 V | 0.947 V | 0.889 V |
| output span, range 1 (span) | at least 0.8 V | 0.894 V | 0.921 V | 0.875 V |
| end outputs inside the gain stage's swing (span) | at least 0 V at ss_cold |  | 0.182 V |  |
| phase margin in range 0, the lower of the op-amp loop and the follower loop (loop) | 55 deg | 69.5 deg | 69.8 deg | 69 deg |
| phase margin in range 1, the same (loop) | 55 deg | 73.8 deg | 78.6 deg | 69 deg |
| phase margin of the iref loop with 0 and 10 pF on the iref pin, the lower (loop, phase_margin_bias, own row) | 55 deg | 63.4 deg | 63.2 deg | 62.8 deg |
| reading change per mV of supply ripple, 10 Hz to 10 MHz, both ranges (ripple, supply_ripple, own row) | 0.02 C/mV | 0.0129 C/mV | 0.0168 C/mV | 0.0105 C/mV |
| settling to 0.1 C, range 0, worst of the 10 us ramp, late iref, off-state start and start from sleep (startup) | 200 us | 85.2 us | 93.9 us | 78 us |
| the same, range 1 with the die at 37 C, adding the ramp at 1.98 V (startup) | 200 us | 99.7 us | 111 us | 89.2 us |
| power from the supply and both references (power) | 80 uW at tt | 54.2 uW |  |  |
| Verilog-A model against the transistors, both ranges (model) | 0.3 C | 0.109 C | 0.127 C | 0.1 C |
| decoder testbench failures and unknown outputs after reset, RTL and gate netlist in Icarus (logic) | 0 | 0 and 0 | | |
| decoder through the stock OpenROAD flow: violations, and worst slack at the slow and fast corners with a 5 % derate (flow) | 0, at least 0 ns | 0, 1.27 ns and 0.341 ns | | |
| converter: reading error of on-demand conversions from sleep, 37 C in both ranges and 25 and 45 C in range 1, after the trim at 37 C (convert, conv_function_tt and conv_function) | 0.6 C at tt, 1.2 C | 0.284 C | 0.351 C | 0.278 C |
| converter integral nonlinearity, converter alone, 17 levels from 0.25 to 1.35 V (conv_linearity, conv_inl) | 2 LSB | 1.31 LSB | 1 LSB | 1.38 LSB |
| counts between the Vlo and Vhi crossings (conv_linearity, conv_resolution) | at least 1024 | 1486 | 1699 | 1298 |
| reading noise, range 1 at 37 C (conv_noise) | 0.05 C | 0.027 C | 0.027 C | 0.027 C |
| start to done from sleep, at 4 MHz, worst of the four readings (convert, conv_time) | 2 ms | 1.33 ms | 1.49 ms | 1.18 ms |
| energy of one on-demand reading at 37 C, the logic's Liberty share included (conv_energy) | 150 nJ at tt | 96.1 nJ |  |  |
| current in sleep, plus the logic's leakage from its tt Liberty at every corner, so the ss_cold and ff_hot figures leave out the logic's own leakage there, which at ff_hot is several times the printed total (sleep, sleep_current at tt; the stretch row prints the other corners) | 20 nA at tt | 2.04 nA | 1.93 nA | 5.79 nA |
| control logic testbench failures and unknown outputs after reset, RTL and gate netlist in Icarus (conv_logic) | 0 | 0 and 0 | | |
| control logic through the stock OpenROAD flow (conv_flow_violations, conv_flow_slack_slow, conv_flow_slack_fast) | 0, at least 0 ns | not built yet (pending) | | |

The range-1 start-up row takes the worst of five cases: the ramp at the corner's supply, the ramp at 1.98 V, iref arriving 100 us late, a start from the cell's off state with the supply up, and a start from sleep, timed from wake's rising edge (at tt in the run above: 99.7, 98.6, 98.9, 94.4 and 81.1 us). Range 0 adds the start from sleep in the same way (66.4 us at tt), so the converter's wait of 128 us covers both ranges. The op-amp's input filter must settle the whole power-up step, which doubled the range-0 settling time against the op-amp before it, still inside 200 us. The range-0 nonlinearity also meets the stretch limit of 0.3 C at tt but not at ss_cold or ff_hot, and power misses the 40 uW stretch limit. The output noise on the 2 pF is an estimate from .noise at 37 C and tt (`signoff sim benches/blocks/channel.toml noise --corner tt`, schematic core): 0.56 mV rms (0.043 C rms) in range 0 and 1.17 mV rms (0.026 C rms) in range 1, most of it from the input filter.

The model (model/thermo_channel.va, OpenVAF) is fitted at each corner by the model bench from block runs at that corner: the core alone, the unloaded string and the gain stage of each range with the string attached. It is then swept against the transistor channel over both ranges at the trim code and 8 codes either side. The decoder's testbench walks all 64 input vectors through a model of the tap and range switches, and its reset test drives every vector from unknown inputs, on the RTL and on the synthesised gate netlist.

The drawn core is judged by `signoff run signoff/thermo_core.toml`: Magic DRC and the kit's KLayout deck find no error, netgen LVS matches (251 devices), and the follower loop of the core alone, with the op-amp input as its load, has 73.9, 74.8 and 74.8 degrees of phase margin at tt, ss_cold and ff_hot on the extraction (limit 55 degrees). Its area is 25,841 um2 (thermo_core.area_um2), with the follower capacitor beside the arrays. doc/thermo_core_layout.png shows it.

| planted fault | what it does | caught by |
|---|---|---|
| startup_leg_open | cuts the start-up leg in the bias schematic and the layout script alike; the core is redrawn and extracted | startup_r1 (230 us, the end of every run, at every corner) |
| ladder_node_moved | puts the range-1 feedback switch three ladder units low, so the range-1 gain rises from 46.1 to 52.7 (model bench at tt on a patched copy, op-amp before the ripple repair) | trimmed_error (1.35 to 2.42 C) |
| trim_bits_swapped | swaps trim[1] and trim[2] in the decoder's tap select; the decoder netlist is rebuilt | logic_bench (128 failed checks) |
| lvt_implant_off | leaves the lvt implant off M1 in the layout script | LVS of the core |
| vlo_vhi_swapped | swaps the low- and high-reference phases' input switches in a copy of the control logic; the logic is rebuilt | conv_logic_bench (694 failed checks) |
| autozero_open | holds the comparator's auto-zero switch open in a copy of the comparator | conv_inl (2048 LSB) |

The last column's figures come from `.ci/run` on a clean clone of d8dd4d1, whose changes since 9b6b269 are documents only and whose rows printed the same largest and smallest figures as the run above.

The kit's models carry no drift of the lvt threshold against the standard one, which the mismatch rows therefore cannot show. `make skew` (tt, extracted core, 30 seeds, op-amp before the ripple repair) applies it to the lvt devices: each mV moves the untrimmed reading by 2.5 to 2.7 C, and the 5-bit trim covers lvt drift from -2.0 to +1.8 mV with 3 sigma of mismatch. One sigma of the kit's own per-type drift (6 mV) moves the reading by 15 to 16 C, which the trim does not cover.

Stretch rows missed, which gate nothing: range-0 nonlinearity (0.3 C) at ss_cold and ff_hot, power (40 uW), conversion noise (0.02 C: the channel's own noise is 0.026 C), energy (50 nJ: 32 nJ of the 96 nJ is the logic's clock) and sleep current (5 nA) at ff_hot.

`signoff/pending` lists capm_rule for the channel: capm.10 is checked by `make capm_rule` from the kit's older KLayout deck, because signoff's DRC does not carry that rule (0 errors on the core). It lists the three conv_flow rows of the converter, whose flow is not built yet, the converter's layout, model and datasheet section, which the Slope converter specification (Later) places after its whole circuit works, and ci_time: CI takes longer than the 30 minutes and 180 CPU-minutes it is kept to (below).

### CI time

The run above took 2,661 s of wall time (`ci time`, printed by `.ci/run`) and 252 CPU-minutes of user and system time (`times` at the end of `.ci/run`, 247.6 and 4.5 minutes). A clean clone of 3519010 (the same benches but for the string switch's well and later test and record changes) took 2,052 s and 197 CPU-minutes earlier the same day on the same machine; every bench ran 30 to 70 % longer in the later run, so the machine's own load moves these figures. Both miss the 30 minutes on 8 cores and 180 CPU-minutes that CI is kept to, and ci_time is pending. The converter adds about 45 CPU-minutes to the channel's 153: twelve whole-sensor conversions (convert, four readings a corner, each its own job of a trim search and a conversion from sleep), the linearity bench and its planted fault, and the two starts from sleep in the startup bench and its planted fault. The design notes record the attempts that cut it. The sign-off of the channel took 1,721 s for its rows and 875 s for its five faults, which run after the rows. `make bench_times` prints the seconds and gmin-stepping fallbacks of every run folder of the last sign-off run, and `.ci/run` prints it at the end, also when it fails. In this run:

| bench, seconds (gmin fallbacks) | tt | ss_cold | ff_hot |
|---|---|---|---|
| function | 136 s (3) | 139 s (3) | 145 s (3) |
| linearity | 148 s (15) | 151 s (15) | 161 s (15) |
| trim | 344 s (37) | 395 s (37) | 428 s (37) |
| untrimmed, 30 seeds | 1194 s (102) | 1255 s (107) | 1112 s (98) |
| supply | 68 s (8) | 73 s (8) | 72 s (8) |
| span | 289 s (33) | 250 s (29) | 314 s (34) |
| loop | 177 s (15) | 186 s (15) | 189 s (15) |
| startup | 419 s (8) | 383 s (9) | 502 s (9) |
| power | 17 s (1) |  |  |
| ripple | 145 s (8) | 204 s (8) | 188 s (8) |
| model | 386 s (67) | 368 s (67) | 407 s (67) |
| flow | 112 s (0) |  |  |
| logic | 1 s (0) |  |  |
| convert, readings 0 to 3 | 245, 228, 166, 156 s | 171, 169, 162, 155 s | 160, 154, 155, 151 s |
| conv_linearity | 151 s (0) | 154 s (0) | 133 s (0) |
| conv_noise | 33 s (3) | 41 s (3) | 38 s (3) |
| conv_energy (37 C) | 127 s (1) |  |  |
| sleep | 23 s (2) | 25 s (2) | 24 s (1) |
| conv_logic | 40 s (0) |  |  |
| fault ladder_node_moved (trim) | 534 s (37) | 294 s (37) | 574 s (37) |
| fault startup_leg_open (startup) | 262 s (9) | 497 s (10) | 449 s (8) |
| fault autozero_open (conv_linearity) | 77 s (1) | 151 s (0) | 136 s (1) |
| fault vlo_vhi_swapped (conv_logic) | 35 s (0) |  |  |
| all runs of the channel and converter, added up | 16233 s (1080) | | |

## Pins

| pin | direction | level | default when open |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | |
| vss | supply | 0 V | |
| vref | input | 1.2 V reference, about 10 uA into the string | |
| iref | input | 2 uA reference current into the pin, from a source with 0 to 10 pF of output capacitance, such as a pfet_01v8 mirror output; in sleep the pin is held at vdd through a weak stack (about 2.8 MOhm: 7.2 nA at 20 mV of offset, sleep bench at tt), so a mirror output falls to leakage | with iref missing, vout goes to the top rail (1.6 V or more) |
| trim0 to trim4 | input | CMOS levels, static | code 16 (trim4 high, the others low) |
| range | input | CMOS level, static; 0 is 0 to 70 C, 1 is 25 to 45 C | range 0 |
| vout | output | 0.25 to 1.35 V, into the converter's 1 kOhm and 2 pF; held at vss in sleep | |
| clk | input | 4 MHz CMOS clock; it may stop while the IP sleeps | |
| rst_n | input | the chip's reset, active low; clears the logic, done and code | |
| enable | input | static CMOS level; 1 keeps the channel awake (continuous mode), 0 lets it sleep | |
| start | input | CMOS pulse, at least one clock high, synchronous to clk; ignored during a conversion | |
| done | output | high once the code is valid, until the clock after the next start is taken | |
| code0 to code10 | output | the code, valid while done is high, 0 to 2047; it clips at 2047 above about 1.35 V | |

The open-pin pulls draw at most 0.203 uA when a pin is driven against them at ff_hot (`signoff sim benches/blocks/tap.toml tap_pulls --corner ff_hot`, schematic). The trim also absorbs errors of vref, and the datasheet's Limits of the simulation gives the window of vref that it leaves.

The nominal transfer lines of the datasheet are in `benches/transfer.inc`. Both pass through (39 C, 0.6746 V) with slopes of -13.032 mV/C in range 0 and -44.447 mV/C in range 1 (`make transfer`, tt, schematic core). A reading is 39 C + (Vout - 0.6746 V) / slope. From a code, Vout = Vlo + code (Vhi - Vlo) / 1024 with the string's nominal levels Vlo = 0.164603 vref and Vhi = 0.934159 vref (0.197523 V and 1.120991 V at 1.2 V, `benches/converter.inc`).

A conversion from sleep runs as follows. start is taken on the clock after its rising edge, done falls and wake rises, the logic waits 512 clocks for the channel, then takes three phases (Vlo, Vout, Vhi) of 128 auto-zero clocks and a count of the ramp, divides in 12 clocks, raises done and lets the channel sleep. With enable high the wait is skipped. A reading takes 0.95 to 1.33 ms at tt (convert bench, the CI run above), and each phase's count is at most 4095.

## Using the project

The project needs ngspice, OpenVAF, Yosys, Magic, netgen, KLayout, Icarus Verilog, OpenROAD with its flow scripts under `FLOW_HOME`, the SKY130 kit under `PDK_ROOT`, Python 3 with numpy, pytest and gdstk, and the installed sign-off command `signoff`. The sign-off command is the project's sign-off. A run is signed off only when its last line is `SIGNOFF PASS`. `SIGNOFF OPEN` means every failing item is on the pending list.

    make typical      # the main job: the whole channel at tt, trim and reading of both ranges, then one
                      # on-demand conversion from sleep at 37 C, which prints its code and reading
    make check        # the test command: build the decoder netlist and the core layout, run the tests, check capm.10 on the core, then signoff run on every configuration, side by side

`make model` compiles the Verilog-A model to OSDI in build/model, `make logic` runs the decoder's Icarus testbench and reset test, `make control` synthesises the converter's control logic, writes its gate netlist as SPICE and compiles its RTL for d_cosim in build/slope_control, `make control_logic` runs its testbench and reset test, `make flow` takes the decoder through the stock OpenROAD flow in build/flow, `make skew` runs the lvt drift record (about 20 minutes on 3 cores, written to build/skew/skew.txt), and `make datasheet_plots` redraws the datasheet's curves from the run folders of a sign-off run (it needs matplotlib). `make tables` rebuilds the device tables, the design point and the plot doc/vs_temperature.png (it also needs matplotlib), `make transfer` prints the constants of the nominal lines, `make decoder` synthesises the trim decoder and writes its gate netlist as SPICE in build/, and `make layout` draws the core into build/layout/thermo_core.gds (`make layout_png` also redraws doc/thermo_core_layout.png with KLayout). `make capm_rule` runs the capm.10 lines of the kit's older KLayout deck on the core, a rule that signoff's DRC does not carry. `make bench_times` prints the seconds and gmin-stepping fallbacks of each simulation of the last sign-off run. CI runs `.ci/run`, which installs what it uses, prints signoff/pending, calls `make check` and then prints `make bench_times`, its wall time and its CPU time (CI time, above).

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
| layout | the gdstk script that draws the core, and the script that draws its picture |
| spice | one subcircuit a block; `thermo_channel.spice` (the open channel, whose loops close at its pins, and thermo_channel, which closes them and ties wake high), `thermo_core.spice`, `thermo_converter.spice` and `thermo_sensor.spice` (channel and converter, with the control nets as pins) are the levels above |
| rtl | the trim decoder, the converter's control logic and their synthesis scripts |
| benches | the channel and converter benches of the sign-off run, the nominal lines, the converter's references, the pin drive and the control logic's d_cosim include |
| benches/convert | the whole-sensor bench: its trim deck, its conversion deck and the script that runs them |
| benches/model | the model bench: block decks, the transistor and model sweeps, and the fit |
| benches/logic | the Icarus testbenches and reset tests of the decoder and the control logic, and their scripts |
| model | the Verilog-A model of the channel |
| flow | the stock OpenROAD flow configuration of the trim decoder, its script, its corner timing and the proof against the channel's netlist |
| benches/blocks | design-time block benches, run with `signoff sim benches/blocks/NAME.toml BENCH --corner C`, and the crossing corners of `make crossings` |
| tools | table and design-point scripts, netlist generators and their wire loads, the decoder netlist writer, the datasheet plots, the bench times of a sign-off run |
| tests | tests of the project's own measurements and scripts; `tests/cases` holds their inputs, `tests/faults` the planted faults |
| signoff | the sign-off configurations of the channel and of the drawn core, their locked limits and the pending list |
| doc | the datasheet and its curves, design notes, design review, the Vs and layout pictures |
