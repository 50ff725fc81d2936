Dolmen-thermo temperature-sensing channel
=========================================

Dolmen-thermo turns die temperature into a voltage for the sampling converter of a wearable patch chip on SKY130. A cascoded dual-threshold cell makes a voltage Vs, the weighted difference of an nfet_01v8_lvt and an nfet_01v8 threshold, that falls by about 0.97 mV/C (``signoff sim benches/blocks/core.toml vs --corner tt``, schematic core). A two-stage op-amp with cascode compensation, in non-inverting gain, amplifies Vs against a tap of a res_high_po string on the reference vref. An RC filter of about 25 kHz before its signal input keeps the supply ripple that Vs carries off the output. The range pin selects the gain and five trim pins select the tap, so one trim code at 37 C sets the offset of both ranges.

Range 1 reads body temperature from 25 to 45 C within 1.2 C after that single trim. Range 0 reads the die from 0 to 70 C. The output drives the 2 pF sampling capacitor of the next converter through 1 kOhm.

Block diagram
-------------

::

    iref --> cascode_bias --vcn,vcp,vbn--> thermo_cell --Vs--> (+) opamp ---+--> vout --1k--2p--> ADC
                 (start-up leg)            (thermo_core)         (-)        |
    vref --> trim_string --32 taps--> tap_mux --Vtap--> gain_ladder <-------+
    trim[4:0], range --> pin_pulls, trim_decoder --sel[31:0], rsel, rselb--> tap_mux, gain_ladder

The sensing core (thermo_cell and cascode_bias) is drawn. The string, tap switches, op-amp, ladder, pin pulls and the decoder's gate netlist are schematics.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - when left open
   * - vdd
     - supply
     - 1.62 to 1.98 V
     -
   * - vss
     - supply
     - 0 V
     -
   * - vref
     - input
     - 1.2 V reference, about 10 uA into the string
     -
   * - iref
     - input
     - 2 uA reference current into the pin, from a source with 0 to 10 pF of output capacitance
     - vout goes to the top rail, above the output window
   * - trim0 to trim4
     - input
     - static CMOS levels, trim4 is the most significant bit
     - code 16
   * - range
     - input
     - static CMOS level, 0 selects range 0 (0 to 70 C), 1 selects range 1 (25 to 45 C)
     - range 0
   * - vout
     - output
     - 0.25 V to 0.27 V below vdd, into 1 kOhm and 2 pF
     -

The channel now sits inside the IP with its slope converter and a sleep mode. In sleep the iref pin is held at vdd through a weak stack (7.2 nA at 20 mV of offset from vdd, sleep bench at tt in the README's CI run), the bias is clamped off, the string is taken off vref and vout is held at vss. The electrical characteristics below are of the channel with these switches in place and awake, except the few figures marked as of run P, which predate them. The converter's pins (clk, rst_n, enable, start, done, code0 to code10) and its first figures are in the README until the converter gets its own section here.

Transfer function
-----------------

    Vout = G * Vs - (G - 1) * Vtap        G = (R_L + R_s) / (R_below + R_s)

R_L is the whole feedback ladder, R_below the ladder below the selected node and R_s the source resistance of the tap with its switch. Vtap is the unloaded tap. Where Vs equals Vtap both ranges give Vout = Vs, so both nominal lines pass through one point, (39 C, 0.6746 V).

.. list-table::
   :header-rows: 1

   * - range
     - temperature
     - nominal slope
     - Vout at the range ends
   * - 0
     - 0 to 70 C
     - -13.032 mV/C
     - 1.183 V at 0 C, 0.271 V at 70 C
   * - 1
     - 25 to 45 C
     - -44.447 mV/C
     - 1.297 V at 25 C, 0.408 V at 45 C

A reading is T = 39 C + (Vout - 0.6746 V) / slope. The constants come from the channel at tt (``make transfer``, schematic core) and are kept in ``benches/transfer.inc``, which every bench reads.

Trim procedure
--------------

The channel is trimmed once, with the die held at 37 C:

1. Set range to 1 and apply vdd, vref and iref. The output settles within 200 us.
2. Step the trim code from 0 to 31 and read Vout at each code. Vout falls by about 24 mV, or 0.55 C, a code (trim bench at tt, run S below).
3. Keep the code whose reading lies nearest 37 C on the range-1 line (Vout nearest 0.7635 V).

The same code serves range 0, since both lines share the tap. With the code written, the range-1 error over 25 to 45 C stays within the limit below at every corner.

Electrical characteristics
--------------------------

Every figure below names its run and its source. The runs are:

.. list-table::
   :header-rows: 1

   * - run
     - command
   * - S
     - ``signoff run signoff/thermo.toml``, run by ``.ci/run`` on a clean clone of commit 9b6b269 with an empty HOME and 8 cores, the run that the README reports
   * - C
     - ``signoff run signoff/thermo_core.toml``, in the same CI run
   * - P
     - ``signoff run signoff/thermo.toml`` in an earlier CI run, of commit 29e31ab, before the sleep switches and the string switch, used only where run S's figure is not at hand
   * - N
     - ``signoff sim benches/blocks/channel.toml noise --corner tt``, schematic core and blocks, with the landed op-amp
   * - K
     - ``make skew`` at tt on the extracted core, 30 seeds, run with the op-amp before the ripple repair and before the schematic blocks gained their wire loads, which do not move a DC figure

In run S the core is Magic's extraction of the drawn layout (capacitance only) and the other blocks are schematics. Its table labels these rows "on the schematic" because most blocks stay schematic. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, resistors and capacitors high) and ff_hot (1.98 V, 70 C, low). Benches that read at 37 C set the die temperature themselves. Mismatch rows use 30 fixed seeds at each corner. Every limit is the specification's.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ff_hot
     - source, run and bench
   * - reading error at 37 C after the in-circuit trim, both ranges, through the decoder (function_tt, function)
     - 0.6 C at tt, 1.2 C
     - 0.239 C
     - 0.0484 C
     - 0.100 C
     - extracted core, S, function
   * - range-0 nonlinearity against the end-point line over 0 to 70 C (r0_nonlinearity)
     - 0.8 C (stretch 0.3 C)
     - 0.136 C
     - 0.409 C
     - 0.355 C
     - extracted core, S, linearity
   * - largest trim step at 37 C, range 1 (trim_step)
     - 0.6 C
     - 0.552 C
     - 0.545 C
     - 0.562 C
     - extracted core, S, trim
   * - range-1 error over 25 to 45 C after the one-point trim at 37 C (trimmed_error)
     - 1.2 C
     - 0.304 C
     - 0.363 C
     - 0.249 C
     - extracted core, S, trim
   * - code that nulls the 37 C error, mean - 3 sigma to mean + 3 sigma of 30 seeds (trim_cover)
     - 0 to 31
     - 11.2 to 22.9
     - 11.3 to 23.6
     - 9.3 to 20.3
     - extracted core, S, untrimmed
   * - untrimmed sigma at 37 C, op-amp offset included, 30 seeds, about 13 % standard error (mismatch_sigma)
     - 1.5 C
     - 1.07 C
     - 1.12 C
     - 1.03 C
     - extracted core, S, untrimmed
   * - range-1 output shift at 37 C from 1.62 to 1.98 V (supply_shift)
     - 0.4 C
     - 0.027 C
     - 0.031 C
     - 0.025 C
     - extracted core, S, supply
   * - largest reading change per mV of supply ripple from 10 Hz to 10 MHz, both ranges after the trim (supply_ripple)
     - 0.02 C/mV
     - 0.0129 C/mV
     - 0.0168 C/mV
     - 0.0105 C/mV
     - extracted core, S, ripple
   * - output span, range 0 (span_r0)
     - at least 0.8 V
     - 0.913 V
     - 0.947 V
     - 0.889 V
     - extracted core, S, span
   * - output span, range 1 (span_r1)
     - at least 0.8 V
     - 0.894 V
     - 0.921 V
     - 0.875 V
     - extracted core, S, span
   * - trimmed end outputs inside the gain stage's swing at 1.62 V, slow and 0 C (swing)
     - at least 0 V
     -
     - 0.182 V
     -
     - extracted core, S, span
   * - phase margin in range 0, the lower of the op-amp loop and the core's follower loop (phase_margin_r0)
     - 55 deg
     - 69.5 deg
     - 69.8 deg
     - 69.0 deg
     - extracted core, S, loop
   * - phase margin in range 1, the same (phase_margin_r1)
     - 55 deg
     - 73.8 deg
     - 78.6 deg
     - 69.0 deg
     - extracted core, S, loop
   * - phase margin of the iref loop with 0 and 10 pF on the iref pin, the lower (phase_margin_bias)
     - 55 deg
     - 63.4 deg
     - 63.2 deg
     - 62.8 deg
     - extracted core, S, loop
   * - settling to 0.1 C after a 10 us ramp from all nodes at zero, range 0, worst of the ramp, iref 100 us late, the off-state start and the start from sleep, timed from wake's rising edge (startup_r0)
     - 200 us
     - 85.2 us
     - 93.9 us
     - 78.0 us
     - extracted core, S, startup
   * - the same in range 1 with the die at 37 C, adding the ramp at 1.98 V (startup_r1)
     - 200 us
     - 99.7 us
     - 111 us
     - 89.2 us
     - extracted core, S, startup
   * - power from the supply and both references (power)
     - 80 uW at tt (stretch 40 uW)
     - 54.2 uW
     -
     -
     - extracted core, S, power
   * - largest difference between the model and the transistors over both ranges (model_agreement)
     - 0.3 C
     - 0.109 C
     - 0.127 C
     - 0.100 C
     - model against extracted core, S, model
   * - failed checks of the decoder's self-checking testbench, RTL and gate netlist (logic_bench)
     - 0
     - 0
     -
     -
     - RTL, and the gate netlist on the kit's cell models, in Icarus, S, logic
   * - unknown or floating decoder outputs after the inputs go from unknown to known (logic_reset)
     - 0
     - 0
     -
     -
     - RTL, and the gate netlist on the kit's cell models, in Icarus, S, logic
   * - routing, DRC and antenna violations of the decoder (flow_violations)
     - 0
     - 0
     -
     -
     - routed layout from the stock OpenROAD flow, S, flow
   * - worst setup or hold slack with a 5 % derate, slow and fast Liberty corners (flow_slack_slow, flow_slack_fast)
     - at least 0 ns
     - 1.27 ns slow, 0.341 ns fast
     -
     -
     - routed layout from the stock OpenROAD flow, S, flow
   * - follower-loop phase margin of the core alone (core_follower_pm)
     - 55 deg
     - 73.9 deg
     - 74.8 deg
     - 74.8 deg
     - extracted core, C

The stretch rows (range-0 nonlinearity at most 0.3 C, power at most 40 uW) gate nothing. The nonlinearity meets its stretch limit at tt only, and power misses its stretch limit. With iref absent, vout rests at 1.798, 1.618 and 1.977 V at tt, ss_cold and ff_hot (startup bench, run P, before the sleep switches), above the output window, so a dead bias reads as out of range. The decoder's flow uses a virtual clock of 20 ns with 4 ns of input and output delay, 60 fF on each output and 0.2 ns of hold asked at the receiver.

Behavioural model
-----------------

``model/thermo_channel.va`` is a Verilog-A model of the channel for OpenVAF, Vout(T, range, trim), with the channel's pins except iref.

    Vout = G_r(T) (Vs(T) + e_r(T)) - (G_r(T) - 1) Vtap

    Vs(T) = a0 + a1 (T - 37) + a2 (T - 37)^2
    Vtap = V(vref) (c0 + c1 code)
    G_r(T) = g_r (1 + k_r (T - 37)),  e_r(T) = e_r + d_r (T - 37)

Its parameters are fitted by the model bench at each corner from block runs at that corner: the core alone from 0 to 70 C, the unloaded string, and the gain stage of each range with the string attached at two temperatures. The parameters below are those of run P, before the sleep switches, because run S's are not at hand. Run P has no string switch, which in run S lowers every tap by about 0.16 % (Design notes, Model without the string switch).

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
   * - a0 (Vs at 37 C)
     - 0.67651 V
     - 0.67678 V
     - 0.67524 V
   * - a1
     - -0.970 mV/C
     - -1.008 mV/C
     - -0.941 mV/C
   * - a2
     - -0.006 uV/C2
     - -0.300 uV/C2
     - 0.215 uV/C2
   * - c0, c1 (tap fractions of vref)
     - 0.555202, 449.4 ppm
     - 0.555241, 447.4 ppm
     - 0.555116, 454.0 ppm
   * - rstring
     - 120.4 kOhm
     - 136.6 kOhm
     - 103.1 kOhm
   * - g0, k0
     - 13.424, -14 ppm/C
     - 13.398, -14 ppm/C
     - 13.454, -14 ppm/C
   * - g1, k1
     - 46.404, -51 ppm/C
     - 46.067, -50 ppm/C
     - 46.778, -53 ppm/C
   * - e0, e1
     - 0.008, 0.004 mV
     - 0.008, 0.004 mV
     - 0.007, 0.004 mV
   * - d0, d1
     - 0.12, 0.04 uV/C
     - 0.14, 0.04 uV/C
     - 0.11, 0.03 uV/C

The model is compared with the transistor channel over 0 to 70 C in range 0 and 25 to 45 C in range 1, at the trim code and 8 codes either side, wherever the transistor output lies inside the output window, and every temperature of a range is compared at one code at least. The largest difference is the model_agreement row above. Records too long for the sign-off run (every code against temperature, large mismatch populations) can use this model.

Limits of the simulation
------------------------

The kit's ngspice models make each threshold linear in temperature (the kt1 and kt2 terms of BSIM4), so the curvature of Vs in silicon may differ from the simulated one, and the range-0 nonlinearity and the model's a2 with it.

The trim absorbs errors of vref. The mid tap sits at 0.562 of vref, so each mV of vref error moves the tap by 0.562 mV and uses 1.04 trim codes of 0.54 mV. The codes that null the 37 C error lie between 9.3 and 23.6 at every corner with 3 sigma of mismatch (run S, untrimmed bench), which leaves 9.3 codes below and 7.4 codes above. vref must therefore lie within -7.1 mV and +8.9 mV of 1.2 V, about 0.6 %, and any drift of the next paragraph uses the same codes.

The kit's ss and ff corners move the lvt and standard thresholds together, and its mismatch models carry no drift of one type against the other. The skew run (run K) applies such a drift to the lvt devices alone, through the kit's per-type threshold variable. Each mV of it moves the untrimmed reading by 2.5 to 2.7 C. The 5-bit trim covers lvt drift against the standard devices from -2.0 to +1.8 mV with 3 sigma of mismatch, and from -3.4 to +3.1 mV for a die at the mean code. The kit's own statistics give each NMOS type an independent global sigma of 6 mV, and 6 mV moves the reading by 15 to 16 C, which the trim does not cover (6.8 to 7.8 C of error remain after trim). The standard type's own drift was not applied in run K. The trim does not cover the kit's skewed corners (sf and fs), which move both nfet types against the pfet. There the untrimmed reading lies beyond the trim range, and the reading after trim is many degrees off.

The devices are silent in a transient run and ngspice has no periodic noise analysis, so the output noise is an estimate from .noise (run N, 37 C, integrated from 1 Hz to 100 MHz on the 2 pF sampling capacitor, schematic core): 0.56 mV rms in range 0 (0.043 C rms) and 1.17 mV rms in range 1 (0.026 C rms). Most of it is the thermal noise of the op-amp's 0.6 MOhm input filter, which raised range 1 from 1.02 mV rms. A sample taken at one instant carries this noise whole.

The mismatch rows use 30 fixed seeds, whose sigma has a standard error of about 13 %. The seeds follow the order of instances in the netlist, so a redrawn core, a new extraction or a changed block draws a new sample set, and mismatch_sigma has moved between 0.87 and 1.20 C across the landed versions of the channel.

Area and power
--------------

The drawn core measures 25,841 um2 (thermo_core.area_um2, run C, from the layout), with the follower capacitor beside the arrays for capm.10. The other blocks are not drawn, so no area is given for the channel. Power at tt, from the supply and both references, is 54.2 uW (run S, power bench). Its split is at hand only from run P, before the sleep switches: 39.9 uW from the supply, 11.8 uW from vref and 2.3 uW from iref, 54.0 uW in all.

Curves
------

The curves are drawn by ``make datasheet_plots`` (``tools/plot_datasheet.py``) from the run folders of run P, before the sleep switches. The core is extracted and the other blocks are schematics.

.. figure:: vout_temperature.png

   Vout at the ADC against temperature in both ranges at the three corners, at the trim code that the model gives (model bench, transistor channel).

.. figure:: trimmed_error.png

   Range-1 reading error over 25 to 45 C after the one-point trim at 37 C (trim bench).

.. figure:: trim_codes.png

   Range-1 output at 37 C against trim code, with the 37 C level of the nominal line (trim bench).

.. figure:: startup.png

   Vout after a 10 us ramp of the supply and both references from all nodes at zero (startup bench).

.. figure:: thermo_core_layout.png

   The drawn core (``make layout_png``).
