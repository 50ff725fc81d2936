Design notes
============

Design point
------------

The cell is sized from device tables and candidate-cell curves made by ``make tables`` (``tools/gmid.py`` sweeps the schematic's own unit instances at 0, 27 and 70 C and at tt, ss and ff, and ``tools/design_point.py`` reads them). Candidate cells in the tables run the cascoded topology with ideal cascode bias lines and a bench vbn, so their figures are schematic figures with an ideal bias. ``tools/gmid.py --write-cell`` types the chosen candidate out as ``spice/thermo_cell.spice``, so the tables, the schematic and the layout use the same units.

The kit bins the mobility exponent and the threshold temperature coefficient with length, width and product terms, so each unit is judged by its effective value, ute + lute/Leff + wute/Weff + pute/(Leff Weff) with lengths in metres and Leff = L - 2 lint (``tools/gmid.py``, ``effective``). The first landed units (lvt 4/19 against standard 6/6) have -1.22 against -1.83, so the mobility drift bent range 0 by more than 2 C. Candidate p pairs lvt 7/1 (-1.01) and 7/0.5 (-1.02) units with standard 7/1 units (-0.89), brings Vs down to about 0.68 V, where the remaining bend is small, and uses the count of 0.5 um units in M1's stacks to pull the corner shift back, because the lvt corner factor grows faster with 1/l than the standard one.

The table below is the output of ``make tables`` (``build/tables/design_point.txt``, schematic, ideal bias). Every candidate has four parallel stacks in M1 and M2 and the landed mirror (pfet_01v8 8/16, 3 in series, 6 in parallel). The closure column is the margin left of the 8.5 C half trim range after the corner error at 37 C, three times 1.3 sigma, and 0.3 C. The sigma adds the allowances for the op-amp (0.5 mV), string and ladder (0.3 mV) and the rest (0.2 mV) to the simulated threshold and mirror terms.

.. list-table::
   :header-rows: 1

   * - candidate
     - M1 stack (lvt) / M2 stack (standard)
     - effective ute M1 / M2
     - effective kt1 M1 / M2 (V)
     - Vs at 35 C, tt (V)
     - shift of Vs at 37 C, ss / ff (mV)
     - range-0 INL, tt / ss / ff (C)
     - sigma, tt (C)
     - closure, worst (C)
   * - o (first landing)
     - 5 x 4/19 / 12 x 6/6
     - -1.221 / -1.829
     - -0.2547 / -0.3172
     - 0.822
     - +1.89 / -1.90
     - 2.24 / 2.07 / 2.42
     - 1.09
     - 1.91
   * - a
     - 28 x 7/1 + 2 x 7/0.5 / 10 x 7/1
     - -1.010 / -0.887
     - -0.2569 / -0.2727
     - 0.722
     - +2.38 / -3.00
     - 0.59 / 0.20 / 0.88
     - 1.03
     - 1.01
   * - b
     - 24 x 7/1 + 6 x 7/0.5 / 10 x 7/1
     - -1.011 / -0.887
     - -0.2573 / -0.2727
     - 0.730
     - +0.14 / -0.89
     - 0.68 / 0.19 / 0.97
     - 1.07
     - 3.14
   * - c
     - 32 x 7/1 / 10 x 7/1
     - -1.010 / -0.887
     - -0.2566 / -0.2727
     - 0.705
     - +3.95 / -4.49
     - 0.34 / 0.14 / 0.58
     - 0.99
     - -0.25
   * - d
     - 32 x 7/1 + 4 x 7/0.5 / 10 x 7/1
     - -1.011 / -0.887
     - -0.2570 / -0.2727
     - 0.681
     - +2.53 / -3.32
     - 0.13 / 0.40 / 0.31
     - 0.97
     - 1.09
   * - e
     - 30 x 7/1 + 6 x 7/0.5 / 10 x 7/1
     - -1.011 / -0.887
     - -0.2572 / -0.2727
     - 0.683
     - +1.74 / -2.61
     - 0.14 / 0.35 / 0.36
     - 0.99
     - 1.77
   * - f
     - 28 x 7/1 + 8 x 7/0.5 / 10 x 7/1
     - -1.011 / -0.887
     - -0.2574 / -0.2727
     - 0.685
     - +0.96 / -1.89
     - 0.18 / 0.31 / 0.42
     - 1.00
     - 2.46
   * - g
     - 34 x 7/1 + 6 x 7/0.5 / 10 x 7/1
     - -1.011 / -0.887
     - -0.2572 / -0.2727
     - 0.660
     - +2.07 / -3.07
     - 0.45 / 0.81 / 0.18
     - 0.94
     - 1.61
   * - h
     - 32 x 7/1 + 8 x 7/0.5 / 10 x 7/1
     - -1.011 / -0.887
     - -0.2573 / -0.2727
     - 0.662
     - +1.40 / -2.47
     - 0.40 / 0.76 / 0.14
     - 0.95
     - 2.15
   * - i
     - 36 x 7/1 + 8 x 7/0.5 / 10 x 7/1
     - -1.011 / -0.887
     - -0.2573 / -0.2727
     - 0.643
     - +1.50 / -2.73
     - 0.79 / 1.29 / 0.45
     - 0.91
     - 2.19
   * - j
     - 26 x 7/1 + 10 x 7/0.5 / 10 x 7/1
     - -1.011 / -0.887
     - -0.2577 / -0.2727
     - 0.689
     - +0.17 / -1.16
     - 0.22 / 0.27 / 0.47
     - 1.01
     - 3.16
   * - k
     - 24 x 7/1 + 12 x 7/0.5 / 10 x 7/1
     - -1.011 / -0.887
     - -0.2579 / -0.2727
     - 0.692
     - -0.66 / -0.40
     - 0.26 / 0.24 / 0.52
     - 1.03
     - 3.38
   * - l
     - 28 x 7/1 + 10 x 7/0.5 / 10 x 7/1
     - -1.011 / -0.887
     - -0.2576 / -0.2727
     - 0.676
     - +0.51 / -1.58
     - 0.18 / 0.49 / 0.27
     - 0.99
     - 2.87
   * - m
     - 25 x 7/1 + 11 x 7/0.5 / 10 x 7/1
     - -1.011 / -0.887
     - -0.2578 / -0.2727
     - 0.690
     - -0.24 / -0.78
     - 0.24 / 0.26 / 0.49
     - 1.02
     - 3.53
   * - n
     - 27 x 7/1 + 9 x 7/0.5 / 10 x 7/1
     - -1.011 / -0.887
     - -0.2575 / -0.2727
     - 0.687
     - +0.57 / -1.53
     - 0.20 / 0.29 / 0.44
     - 1.01
     - 2.81
   * - p (chosen)
     - 24 x 7/1 + 10 x 7/0.5 / 9 x 7/1
     - -1.011 / -0.887
     - -0.2577 / -0.2727
     - 0.678
     - +0.12 / -1.21
     - 0.13 / 0.44 / 0.33
     - 1.03
     - 3.10
   * - q
     - 29 x 7/1 + 11 x 7/0.5 / 11 x 7/1
     - -1.011 / -0.887
     - -0.2576 / -0.2727
     - 0.686
     - +0.19 / -1.20
     - 0.17 / 0.32 / 0.41
     - 0.99
     - 3.23

Candidate p is chosen. It keeps every corner's range-0 bend below 0.45 C with the fewest units of the candidates that close the trim with 3 C in hand (172 threshold units against 204 for q), and its corner shift at 37 C stays within 1.3 mV. M1 keeps 0.31 V above its saturation voltage at ss and 0 C. Candidate c, with no short units, leaves 4 mV of corner shift and misses the closure. Candidates m and j close with more margin but bend more at ff.

Vs now sits between 0.64 V (70 C) and 0.71 V (0 C), below the 0.75 V that the first plan asked of the op-amp input. The nfet_01v8_lvt input pair is kept, because its tail of vbn units still has 0.074 V in hand at 0.63 V of input at ss and 0 C, where Vs is in fact near 0.71 V, and 0.101 V at ss and 70 C, where Vs is lowest at 0.643 V (``benches/blocks/amp_dc.sp``, whose tail check now sits at 0.63 V of input, ``signoff sim benches/blocks/amp.toml amp_dc --corner ss_cold`` and ``make crossings`` at slow_hot). The crossing point of the two nominal lines moved from 35 C to 39 C, so that the four trimmed end outputs keep about the same distance from the op-amp's swing limits at ss_cold (0.087 V on the schematic, span bench). The string's mid code sits at Vs at 39 C at tt (0.6746 V) with a 0.54 mV step, and the ladder is 1,078 units with the range-1 node 6 units and the range-0 node 64 units above the tap.

.. figure:: vs_temperature.png

   Vs of candidate p against temperature at ss, tt and ff (schematic, ideal bias, from ``make tables``; the plot is written by ``tools/plot_vs.py``).

Devices and bins
----------------

.. list-table::
   :header-rows: 1

   * - device
     - units
     - bin
     - reason
   * - M1, nfet_01v8_lvt
     - 7/1, 24 in series, and 7/0.5, 10 in series, in each of 4 parallel stacks (812 um2)
     - nlowvt_model.4 and nlowvt_model.5
     - effective ute -1.01 and -1.02, paired with M2; the 0.5 um units set the corner shift
   * - M2, nfet_01v8
     - 7/1, 9 in series, 4 in parallel (252 um2)
     - nshort_model.4
     - effective ute -0.89; its W/L sets w1 = 2.0 and Vs near 0.68 V
   * - M3, M4, pfet_01v8
     - 8/16, 3 in series, 6 in parallel (2,304 um2 each)
     - pshort_model.1
     - area for a 0.6 mV mirror share
   * - op-amp pair, nfet_01v8_lvt
     - 6/5, 12 a side (360 um2)
     - nlowvt_model.10
     - 0.48 mV offset sigma (30 seeds at tt)
   * - op-amp load, pfet_01v8_lvt
     - 6/17, 3 stacks of 2 a side (612 um2)
     - plowvt_model.8
     - low gm/ID keeps its offset share near 0.25 mV
   * - tap switches, nfet_01v8_lvt
     - 10/0.15, 4 a tap
     - nlowvt_model.8
     - 228 Ohm at ss_cold, 0.76 % of the source resistance
   * - pin pulls, nfet_01v8 and pfet_01v8
     - 0.75/16
     - nshort_model.33, pshort_model.33
     - narrower long units stop ngspice at ss

Block figures
-------------

These come from the design-time block benches in ``benches/blocks`` (schematic), run as ``signoff sim benches/blocks/NAME.toml BENCH --corner C`` on the second design point, with ``--samples 30`` for the mismatch rows.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - Vs at 35 C (V), core bench ``core_vs``
     - 0.6785
     - 0.6788
     - 0.6771
   * - range-0 bend of Vs over 0 to 70 C (C), ``core_vs``
     - 0.13
     - 0.42
     - 0.34
   * - mismatch sigma of Vs at 37 C, 30 seeds (mV), ``core_mismatch``
     - 0.890
     - 0.948
     - 0.847
   * - follower loop phase margin, ``core_loop``
     - 72.8 deg
     - 73.9 deg
     - 73.6 deg
   * - start-up leg residual, ``core_startup``
     - 2.1 pA (0.19 ppm)
     - 1.8 pA (0.17 ppm)
     - 3.9 pA (0.38 ppm)
   * - op-amp input offset sigma, 30 seeds (mV), ``amp_offset`` (first design point, op-amp unchanged since)
     - 0.475
     - not run
     - not run
   * - trim step (mV), ``tap_dc``
     - 0.540
     - 0.541
     - 0.541
   * - source resistance at the mid tap (kOhm), ``tap_dc``
     - 29.5
     - 33.0
     - 25.8

Layout of the core
------------------

``layout/thermo_core.py`` draws the cell and its bias with gdstk into ``build/layout/thermo_core.gds`` (``make layout``). The table at the top of the script holds each array's unit size, series count and parallel count, and the units are the schematic's own. A series stack shares one diffusion strip, with no contact between its gates.

- M1 and M2 form one common-centroid array of two columns, in which each row holds a stack of one device and a stack of the other, alternating from row to row, with the drains facing the middle. A row of dummies lies above and below, and a one-unit dummy closes each outer end.
- M3 and M4 form a second array of the same pattern, with dummy rows above and below.
- A tap strip runs between every two array rows and joins the guard ring at both ends, and every group has its own ring. Each group of PMOS devices has its own nwell.
- The cascodes, the follower and its sinks, the bias generator, the four iref capacitors (MC0 to MC3) and the start-up leg sit in one n-type row along the bottom. The p-type row lies above the M1/M2 array.
- The 70 um by 70 um MIM capacitor at x sits beside the M1/M2 array, below the mirror array. Its bottom plate (met3) goes to vdd and its top plate through via3 to met4.
- Wiring is straight: met1 verticals, met2 tracks and one met1 spine a net. The start-up leg reaches x through one jumper, which the planted start-up fault removes.

The SKY130 periphery rules forbid capm that straddles nwell, diff, tap, poly, li1 or met1 (capm.10), so nothing below met2 is drawn under the capacitor. Signoff's DRC does not carry this rule. ``make capm_rule``, which ``make check`` runs before the sign-off, takes the capm.10 lines and the layer definitions they need from the kit's older deck (``sky130A.lydrc``), runs them on the core's GDS in KLayout and fails on any error. The same deck's front-end group also reports licon.12 on the 7 um and 8 um series stacks and on the four 8 um iref capacitors, which the periphery rules mark as a guideline that DRC does not check. The stacks keep their uncontacted diffusion, because the inner nodes of a series stack join two gates and connect to nothing else, so a contact there would carry no current and would only lengthen every stack by a contacted gap.

Every port (vdd, vss, iref, vs, vbn, x, xf, g, sd, iref_gate) is labelled on metal in the top cell. ``signoff run signoff/thermo_core.toml`` finds no error in Magic's full rules or the kit's KLayout deck, matches in netgen (251 devices), extracts 2,594 fF of wiring capacitance, and gives a follower-loop margin of 73.9, 74.8 and 74.8 degrees at tt, ss_cold and ff_hot on the extraction with the op-amp's input pair as the load. The core measures 25,841 um2 (thermo_core.area_um2, the same run). It measured 19,202 um2 while the capacitor lay over the mirror array, which capm.10 does not allow. The mirror array, the capacitor and the M1/M2 array take most of it. ``make capm_rule`` finds no capm.10 error. The planted fault that leaves the lvt implant off M1 fails LVS.

.. figure:: thermo_core_layout.png

   The drawn core (``make layout_png``, drawn with KLayout from the GDS of ``make layout``).

Repairs of the drawn channel
----------------------------

Iref loop
   The iref node, MH and MR0 to MR3 form a loop whose dominant pole sat at the iref node's 25 fF, so the bare core had 2.6 degrees of margin (probe on the schematic core at tt, crossing near 32 MHz, against the vbn pole near 3 MHz). Four nfet_01v8 8/8 gates on iref (MC0 to MC3, about 2 pF, 256 um2 of gate and no current) move the crossing to about 1.3 MHz. The loop bench breaks the loop at the core's iref_gate pin, which the thermo_channel wrapper joins to iref, and gives 64.6 to 65.0 degrees with no source capacitance and 85.3 to 85.4 degrees with 10 pF (schematic core, ``signoff sim`` of the loop bench at tt, ss_cold and ff_hot). The bare core alone reads 78 degrees, because the op-amp's 17 vbn gates lower the vbn pole. Source capacitance only adds to the dominant pole, so the datasheet allows 0 to 10 pF and the bench measures both ends. More helper current was not used, since the vbn pole would have to rise about tenfold.

Follower capacitor and supply ripple
   The reading must not follow supply ripple, because the converter samples vout at one instant. The row supply_ripple (at most 0.02 C of reading per mV of ripple from 10 Hz to 10 MHz) is the project's own. The ripple bench trims at 37 C and sweeps vdd to vout in range 0 at 0, 37 and 70 C and in range 1 at 25, 37 and 45 C. Range 0 at 70 C was the worst case at every corner with attempt 3 (R6-1). Four attempts were recorded:

   1. The follower capacitor returned to vdd, so that x and the mirror gate follow the supply above the follower loop's bandwidth: 0.094 to 0.096 C/mV in range 0 and 0.029 to 0.033 C/mV in range 1 at the three corners (extracted core, op-amp unchanged), against 0.25 C/mV before. The op-amp's own coupling then dominated, since its Miller capacitor tied out to node first, which follows vdd through the PMOS load.
   2. Cascode compensation: each side of the input pair feeds its load through a 4/1.5 lvt cascode, and the Miller capacitor returns to the first-side cascode's source. Without damping the supply gain of the op-amp peaked at -12.7 dB near 3 MHz at ss_cold, since the cascode carries 1 uA and its loop has a lightly damped pole pair, and wider cascodes made it worse (-5.6 dB). About 1 pF from first to vdd brought the peak to -21 dB. Range 0 still read 0.025 to 0.036 C/mV (schematic, 37 C), because the core's own Vs ripple (about -28 dB at 100 kHz, rising 20 dB a decade) is amplified by range 0's gain of 13.4 out to its 65 kHz bandwidth.
   3. An RC filter between Vs and the op-amp's signal input (about 0.6 MOhm of res_high_po and 11 pF of lvt gate, near 25 kHz), outside the feedback loop, so phase margin and bandwidth are unchanged. A first filter of 0.8 MOhm and 8.5 pF met the row too, and was changed to the lower resistance to cut its noise. The cascode bias stack's noise reached the output above the loop's bandwidth, so its gates carry about 3.4 pF. Figures below.

   .. list-table::
      :header-rows: 1

      * - attempt 3, schematic blocks
        - tt
        - ss_cold
        - ff_hot
      * - supply ripple, range 0 / range 1, schematic core (C/mV)
        - 0.0117 / 0.0062
        - 0.0155 / 0.0083
        - 0.0093 / 0.0049
      * - supply ripple, range 0 / range 1, extracted core (C/mV)
        - 0.0129 / 0.0068
        - 0.0168 / 0.0090
        - 0.0104 / 0.0055
      * - op-amp loop margin, range 0 / range 1 (deg)
        - 69.5 / 82.9
        - 69.8 / 83.1
        - 69.4 / 82.6
      * - op-amp supply gain alone, worst from 10 Hz to 10 MHz
        - -33.5 dB
        - -30.3 dB
        - -33.0 dB
      * - op-amp offset sigma, 30 seeds
        - 0.433 mV
        - 0.436 mV
        - 0.479 mV
      * - settling after power-up, range 0 / range 1
        - 85.3 / 99.2 us
        - 93.6 / 110.2 us
        - 78.3 / 88.4 us

   4. Attempt 3 with its filter resistor drawn as three units of 216 um instead of fifteen of 42.7 um, the same 0.6 MOhm within 2 %. This op-amp is landed. Attempt 3 had been withdrawn because the channel's DC benches became too slow with it. The operating-point search (next section) puts a gmin shunt on every node while it steps, and each internal node of the fifteen-unit chain took its own, so one point of the channel at 37 C and tt needed 1,522 Newton iterations against 682 with the op-amp before these attempts. With three units it needs 771 to 790, and an eight-point temperature sweep took 6,291 iterations against 11,612 (plain decks from a sign-off run folder, one thread, tt). The filter's corner, the hold gates, the cascodes and the compensation are those of attempt 3, whose figures above still hold within the CI figures below.

   .. list-table::
      :header-rows: 1

      * - attempt 4, extracted core, schematic blocks
        - tt
        - ss_cold
        - ff_hot
      * - supply ripple, worst of both ranges (C/mV)
        - 0.0129
        - 0.0168
        - 0.0105
      * - phase margin, range 0 / range 1, lower of op-amp and follower loop (deg)
        - 69.5 / 73.8
        - 69.8 / 78.6
        - 69.0 / 69.0
      * - iref loop margin (deg)
        - 63.3
        - 63.0
        - 62.7
      * - settling after power-up, range 0 / range 1 (us)
        - 85.3 / 99.4
        - 94.1 / 110.5
        - 78.6 / 88.7
      * - swing margin (V)
        -
        - 0.171
        -

   The table comes from the CI run of 63d7265 (``.ci/run`` on a clean clone, rows ripple, loop, startup and span). Range-1 output noise on the 2 pF is 1.17 mV rms (0.026 C rms) and range-0 noise is given in the datasheet (``signoff sim benches/blocks/channel.toml noise --corner tt``, schematic core, from .noise), against 1.02 mV before the filter. The filter's own thermal noise accounts for most of the rise.

   The cost of attempt 3 was settling. The filter must settle the whole power-up step to about 0.1 mV, about nine time constants, so range 0 takes about twice as long after power-up and range 1 about 25 to 35 us more, still inside 200 us. Range-1 output noise on the 2 pF rises from 1.02 to 1.17 mV rms at tt (about 0.026 C rms). The swing margin at ss_cold rose from 0.087 to 0.170 V, channel power from 53.2 to 54.0 uW at tt, and the op-amp grew from about 70 to 108 devices (about 1,700 um2 of gate capacitance, 500 um2 of MIM and 230 um2 of resistor). The runs are ``signoff sim`` of the ripple, loop, span, power and startup benches and of ``benches/blocks/amp.toml`` (amp_ripple, amp_offset with 30 seeds, amp_dc) at each corner. A cure in the core itself (a Vs that rejects the supply beyond 100 kHz) was not tried.

Coverage
   The loop bench measures range 0 at the corner's own temperature and range 1 at 25 and 45 C at the trim code, and each row keeps the lower margin. The start-up bench runs its off-state and late-iref cases in range 0 at the corner's temperature as well as in range 1 at 37 C, and prints the leg's gate at 70 C (13.7 to 21.5 mV). Every start-up run stops 230 us after iref arrives, which still reads an output that never settles as past the 200 us limit. The untrimmed bench interpolates each seed's code between the two adjacent codes either side of its target, found from codes 15 and 16 by at most four jumps along the local line, and stops when an end code that it uses reads outside 0.25 V to vdd - 0.27 V. The skew record keeps the old deck (``benches/blocks/skew_untrimmed.sp``), because drift moves the needed code past either end and the record reads it from the end that stays inside the window.

Operating-point searches
------------------------

Under the sign-off's simulator settings (HSPICE compatibility, ``ngbehavior=hsa``) ngspice 45 solves every point of a DC sweep with the whole operating-point search, as its source for the DC transfer curve shows, not by Newton from the previous point. On the channel that search first tries direct Newton, which fails, and then takes dynamic gmin stepping. One point at 37 C and tt costs 682 iterations with the op-amp before the ripple repair and 771 to 790 with the landed one, 3.9 s of analysis on one thread with one other simulation beside it, of which 2.9 s is device loading (``rusage`` on a deck from a sign-off run folder, 6,762 equations), and about 7 s with CI's eight simulations side by side. Every DC point, every ``op``, every ``ac`` and the start of every transient is one such search, and a ``reset`` adds about 4.5 s of parsing. The benches therefore solve only the points their figures need.

.. list-table::
   :header-rows: 1

   * - bench
     - figures and the points they come from
     - operating points a corner, before and after
   * - span
     - The trim code from codes 0 and 31 at 37 C. In each range the mid-range gain from the middle and two grid steps either side, the span from both range ends, and the swing limits from a walk on the old grid (2 C in range 0, 1 C in range 1) from each end, four steps at a time and then one, to where the departure from the mid-range line passes 0.1 C.
     - 131, then 31 to 34
   * - trim
     - 32 codes at 37 C, set through the drive gains without a reset, then the trimmed error at the best code every 5 C from 25 to 45 C.
     - 85, then 37
   * - supply
     - Five supply points from 1.62 to 1.98 V in range 1 at 37 C, then three open-pin points.
     - 44, then 8
   * - linearity
     - Range 0 every 5 C from 0 to 70 C.
     - 36, then 15
   * - function
     - Codes 0 and 31 at 37 C, then one transient.
     - 5, then 3
   * - startup
     - The corner's operating point, one for each range, supply and die temperature (three of the eight runs need their own), the two off-state transients, which start from their own operating point, and the leg's gate at 70 C. The six ramps start from zero without one.
     - 12, then 7
   * - model
     - The transistor channel at three codes a range, every 10 C in range 0 and every 5 C in range 1, beside the block runs of the fit.
     - about 100, then 67
   * - loop, ripple, untrimmed
     - Unchanged: three operating points and twelve ac runs; two points and six ac runs; two to four points a seed.
     - 15; 8; 2 to 4 a seed

The points of a walk depend on the corner, so the table gives the range of the CI run of 63d7265. The span walk assumes that the departure grows away from the middle. A full 2 C sweep at ss_cold on the same extraction found bumps of up to 0.023 C in range 0 (at -14 C) before the departure passes 0.1 C, a quarter of the threshold, and every span figure equal to the walk's (review R8-4). The trimmed error over 25 to 45 C is largest at an end at every corner, and the linearity figure at 5 C steps reads 0.4069 C at ss_cold against 0.4081 C at 2 C steps.

The gmin-stepping fallbacks of each bench come from the logs of CI runs (``make bench_times``, which ``.ci/run`` prints). The first column is counted from the CI run of 1155a63 in the review of the repairs, the second from the CI run of 63d7265.

.. list-table::
   :header-rows: 1

   * - bench
     - fallbacks a corner, 1155a63
     - fallbacks tt / ss_cold / ff_hot, 63d7265
     - seconds tt / ss_cold / ff_hot, 63d7265
   * - span
     - 131
     - 34 / 31 / 34
     - 261 / 229 / 276
   * - trim
     - 85
     - 37 / 37 / 37
     - 269 / 272 / 296
   * - supply
     - 44
     - 8 / 8 / 8
     - 61 / 68 / 67
   * - linearity
     - 36
     - 15 / 15 / 15
     - 106 / 114 / 109
   * - loop
     - 15
     - 15 / 15 / 15
     - 172 / 156 / 167
   * - model
     - 15 in its command log; its deck logs held about 100 (CI run of 99f1662)
     - 67 / 67 / 67
     - 365 / 339 / 374
   * - untrimmed, 30 seeds
     - 2 to 4 a seed
     - 97 / 95 / 111
     - 845 / 858 / 986

Tries to make one search cheaper were made on the same decks at tt, and none is adopted, because none helped over a whole sweep. Each figure is the Newton iteration count of one run, with several runs side by side on the machine, so the seconds compare only within a row.

.. list-table::
   :header-rows: 1

   * - try
     - result
   * - ``noopiter`` (no direct Newton before gmin stepping)
     - 34.3 s against 41.4 s for an eight-point sweep with the earlier op-amp, but 1,600 against 1,522 iterations for one point with the landed one
   * - ``itl2`` of 10, 15, 20, 25, 30, 40 and 100 (iterations a gmin step)
     - one point from 665 to 2,320 iterations with no order, and an eight-point sweep within 15 % of the default either way
   * - ``itl1`` of 1,000 (longer direct Newton) and ``itl2`` of 300
     - slower, every point still fell back
   * - ``gminfactor`` of 3, 30 and 100
     - 909 to 2,053 iterations for one point, 40.4 s against 41.4 s for a sweep
   * - ``gminsteps`` of 0 (source stepping) and 10 (fixed gmin steps)
     - slower (58.4 s and 71.3 s against 41.4 s), and source stepping moved vout by 2.3 mV at 20 C
   * - the gain ladder lumped into three resistors (a test of equation count, not a design)
     - 4,744 equations against 6,921 and no fewer iterations (6,408 against 6,291)
   * - the filter of attempt 3 as one unit, three units, or left out
     - 6,527, 6,291 and 7,685 iterations for eight points against 11,612 with fifteen units; three units landed (attempt 4)

Estimated wire loads
--------------------

Every block that is simulated as a schematic carries a capacitor to vss on each routed net (``cwire_NET``), grouped at the end of its subcircuit under ``* estimated wire loads``. The drawn core carries its extracted wiring instead. ``tools/wire_loads.py`` holds the figures and net groups below. The netlist generators and ``tools/decoder_spice.py`` take their loads from it, and the hand-written op-amp, pin pulls and ``thermo_channel_open`` carry the group that ``python3 tools/wire_loads.py BLOCK`` prints, which ``tests/test_wire_loads.py`` compares with the table.

Each load is a length of minimum-width (0.14 um) metal. A lone line carries its area and both fringes to substrate. A line in a bus (tap lines, select lines, decoder routing) has a neighbour at minimum spacing on each side, which takes its sidewall coupling and shields its fringe, and that coupling is counted as capacitance to ground. The figures come from the nominal parasitic capacitance values in the extract section of "SkyWater SKY130: Open Source rules and DRC", the kit's Magic technology file (met1 area 25.78 aF/um2 and fringe 40.57 aF/um, met2 17.5 aF/um2 and 37.76 aF/um, sidewall 44 and 50 aF/um divided by the spacing plus 0.25 and 0.3 um). Magic's own extraction of 100 um lines agrees within 2 % (``tests/test_wire_loads.py``).

.. list-table::
   :header-rows: 1

   * - routing
     - met1 (fF/um)
     - met2 (fF/um)
   * - lone
     - 0.0847
     - 0.0780
   * - bus
     - 0.229
     - 0.230

Lengths come from a floorplan in which each block's outline follows from its device area. The op-amp is placed beside the core, the ladder beside the op-amp with its range switches facing it, and the string and the switch column beyond the ladder's bottom end. The decoder sits at one end of the switch column, and the pins lie on the channel's edge. Nodes inside a series transistor stack share one diffusion strip and carry no metal, so they get no load.

.. list-table::
   :header-rows: 1

   * - block
     - devices
     - outline (um)
   * - core
     - drawn, 25,841 um2
     - 145 by 178
   * - op-amp
     - 2,378 um2 of gates and resistor, with 2,048 um2 of MIM beside them, since capm.10 keeps a MIM off gates and first metal
     - 80 by 80
   * - trim string
     - 4,649 um2 of res_high_po in 185 units
     - 60 by 130
   * - tap switches
     - 128 units of 10/0.15, 4 a switch
     - 160 by 15 (one column at 5 um pitch)
   * - gain ladder
     - 4,312 um2 of res_high_po in 1,078 units of 1/4
     - 125 by 125
   * - trim decoder
     - 46 cells
     - 40 by 38 of cell rows (the flow's floorplan)
   * - pin pulls
     - 264 um2 in 22 devices
     - 30 by 30

.. list-table::
   :header-rows: 1

   * - block
     - net group
     - nets
     - routing
     - length (um)
     - load (fF)
   * - channel
     - tap line
     - t0 to t31, string to switch
     - met2 bus
     - 100
     - 23.0
   * - channel
     - select line
     - sel0 to sel31, decoder to switch
     - met2 bus
     - 120
     - 27.6
   * - channel
     - range select
     - rsel, rselb, decoder to range switches
     - met2
     - 200
     - 15.6
   * - channel
     - core output
     - vs, core to input pair
     - met2
     - 60
     - 4.68
   * - channel
     - bias line
     - vbn, core to op-amp
     - met2
     - 100
     - 7.80
   * - channel
     - feedback
     - fb, range switches to op-amp
     - met2
     - 80
     - 6.24
   * - channel
     - tap output
     - vtap, switch column to ladder
     - met2
     - 100
     - 7.80
   * - channel
     - amplifier output
     - amp_out, op-amp to ladder top
     - met2
     - 80
     - 6.24
   * - channel
     - pin net
     - vout, vref, iref, trim0 to trim4, range
     - met2
     - 100
     - 7.80
   * - op-amp
     - across the block
     - diode, first, out, vbn
     - met1
     - 80
     - 6.78
   * - op-amp
     - within an array
     - inp, inn, tail, miller
     - met1
     - 40
     - 3.39
   * - op-amp
     - local
     - sense
     - met1
     - 20
     - 1.69
   * - pin pulls
     - pull gate
     - pulldown_gate
     - met1
     - 30
     - 2.54
   * - tap switches
     - drain bus
     - vtap
     - met1
     - 170
     - 14.4
   * - tap switches
     - switch strap
     - t and sel of each switch
     - met1
     - 10
     - 0.847
   * - trim string
     - unit strap
     - bottom and top section nodes
     - met1
     - 5
     - 0.424
   * - trim string
     - step strap
     - t0 to t31, across four parallel units
     - met1
     - 20
     - 1.69
   * - gain ladder
     - unit strap
     - ladder_1 to ladder_1077
     - met1
     - 3
     - 0.254
   * - gain ladder
     - range tap
     - ladder_6 and ladder_64 to their switches
     - met1
     - 20
     - 1.69
   * - trim decoder
     - decoder net
     - every net, 10 um a pin
     - met1 bus
     - 10 a pin
     - 2.29 a pin

The loads add about 2.6 pF in all, 1.6 pF of it on the channel's tap and select buses. Wire resistance is left out. 100 um of minimum-width met2 is 89 Ohm (125 mOhm per square in the same section), small against the 30 kOhm tap source resistance.

The table below compares each bench with and without the loads, on the extracted core with the other blocks as schematics (``signoff sim signoff/thermo.toml BENCH --corner C``, the same commands on the netlists before the loads). Range 0 loses 2.1 degrees of phase margin, 1.9 of them to the ladder's unit straps (the same loop run with only the ladder's loads added), which put 274 fF along the 1.8 MOhm ladder on top of the resistor bodies' own capacitance. The start-up times move by less than 2 %, and the reading error is unchanged to the fourth digit.

.. list-table::
   :header-rows: 1

   * - figure, bench and corner
     - without loads
     - with loads
   * - phase margin, range 0, ``loop`` at ss_cold (deg)
     - 72.5
     - 70.4
   * - phase margin, range 1 (the follower loop), ``loop`` at ss_cold (deg)
     - 80.1
     - 80.2
   * - op-amp loop margin, range 1, ``loop`` at ss_cold (deg)
     - 85.3
     - 84.6
   * - start-up, range 0, ``startup`` at ss_cold (us)
     - 31.1
     - 30.5
   * - start-up, range 1, ``startup`` at ss_cold (us)
     - 80.8
     - 80.2
   * - reading error, ``function`` at tt (C)
     - 0.245
     - 0.245

Crossings
---------

Each block's shortest bench was run once at the corners that cross process, supply, temperature and passives within the specification's ranges (``make crossings``, ``benches/blocks/crossings.toml``, schematic, one run a bench and corner). Every block worked at every crossing. The core benches sweep or set temperature themselves, so slow_hot repeats ss_cold for ``core_vs`` and ``core_startup``, and the passives corners repeat their process corner for the core, which has only the MIM capacitor.

.. list-table::
   :header-rows: 1

   * - figure
     - slow_hot (ss, 1.62 V, 70 C)
     - fast_cold (ff, 1.98 V, 0 C)
     - fast_hot_low_supply (ff, 1.62 V, 70 C)
     - slow_passives_low (ss, 1.62 V, 0 C, low)
     - fast_passives_high (ff, 1.98 V, 70 C, high)
   * - range-0 bend of Vs, ``core_vs`` (C)
     - 0.42
     - 0.34
     - 0.33
     - 0.42
     - 0.34
   * - follower loop phase margin, ``core_loop`` (deg)
     - 82.5
     - 66.6
     - 75.2
     - 70.5
     - 76.6
   * - start-up settling from all nodes at zero, ``core_startup`` (us)
     - 25.8
     - 26.0
     - 23.9
     - 23.8
     - 25.1
   * - start-up leg residual, ``core_startup`` (ppm of the cell current)
     - 0.43
     - 0.13
     - 0.35
     - 0.17
     - 0.39
   * - op-amp tail margin at 0.63 V of input, ``amp_dc`` (V)
     - 0.101
     - 0.111
     - 0.136
     - 0.074
     - 0.138
   * - op-amp swing, low and high, ``amp_dc`` (V)
     - 0.130 / 1.365
     - 0.113 / 1.737
     - 0.131 / 1.346
     - 0.113 / 1.395
     - 0.130 / 1.705
   * - op-amp loop phase margin, range 0 and range 1, ``amp_loop`` (deg)
     - 72.9 / 86.0
     - 71.5 / 85.6
     - 71.8 / 85.7
     - 72.4 / 85.9
     - 72.3 / 85.8
   * - trim step, ``tap_dc`` (mV)
     - 0.536
     - 0.543
     - 0.535
     - 0.549
     - 0.533
   * - source resistance at the mid tap, ``tap_dc`` (kOhm)
     - 30.1
     - 29.2
     - 30.3
     - 24.8
     - 34.4
   * - tap switch resistance, ``tap_dc`` (Ohm)
     - 82
     - 22
     - 53
     - 70
     - 28

The lowest follower margin lies at fast_cold (66.6 degrees), and lower still with the capacitors low at the same corner (64.5 degrees at fast_cold_passives_low, which is not a crossing but was added to the file for this loop). The sign-off corners do not reach either. The top of the swing is lowest at fast_hot_low_supply (1.346 V), which is still 35 to 60 mV above the 1.29 to 1.31 V that range 1 reads at 25 C after trim at the three sign-off corners (span bench). The op-amp's tail margin is measured at 0.63 V of input, below Vs at every temperature (Vs is 0.71 V at 0 C and 0.64 V at 70 C), so it understates the margin at 0 C. No block missed a row at a crossing, so no crossing was added as a row of the project's own.

The ripple bench with the landed op-amp was also run at two crossings in the review of the ripple repair (R8-5). At slow_passives_low it reads 0.0175 C/mV, the highest reading found and 12.6 % under the 0.02 C/mV limit, against 0.0168 C/mV at ss_cold. At fast_passives_high range 0 at 0 C peaks at 2.24 MHz with 0.0105 C/mV, from the cascode's damped pole pair, and a sweep of 400 points a decade reads 0.0106 C/mV there, so the bench's 20 points a decade miss nothing that matters.

Channel model
-------------

``model/thermo_channel.va`` is the channel as its equations read, compiled to OSDI by ``make model`` (OpenVAF) and loaded by ngspice with ``pre_osdi``. It has the channel's pins except iref.

    Vout = G_r(T) (Vs(T) + e_r(T)) - (G_r(T) - 1) Vtap

    Vs(T) = a0 + a1 (T - 37) + a2 (T - 37)^2
    Vtap = V(vref) (c0 + c1 code)
    G_r(T) = g_r (1 + k_r (T - 37)),  e_r(T) = e_r + d_r (T - 37)

G_r is (R_L + R_s) / (R_below + R_s) of range r. It is taken with the string attached, so the tap's source resistance R_s is in it, and Vtap is the unloaded tap. The reference pin draws vref / rstring, as the string does. The trim and range pins are read against half the supply.

The model bench (``benches/model/model_bench.py``, the command bench ``model`` of ``signoff/thermo.toml``) fits every parameter from block runs at the corner it runs at, through the header and netlist that the sign-off command supplies, so the core is its extraction:

.. list-table::
   :header-rows: 1

   * - block run
     - what it gives
   * - core alone, 0 to 70 C in 5 C steps
     - a0, a1, a2 by a least-squares quadratic about 37 C
   * - string alone from vref, 0 to 70 C
     - c0 and c1 from the 32 unloaded taps at 37 C, rstring from its current
   * - string, tap switches, decoder, op-amp and ladder, op-amp input driven through 1 kOhm, three input levels about the tap, range 0 at 0 and 70 C and range 1 at 25 and 45 C
     - g_r and e_r at 37 C, and their drift k_r and d_r, from the slope and intercept at each temperature

It then sweeps the transistor channel and the model, with the sampling load, over 0 to 70 C in range 0 (5 C steps) and 25 to 45 C in range 1 (2.5 C steps), at the code that the model gives for a reading of 37 C in range 1 and at 8 codes either side. A point counts where the transistors' output lies inside the gain stage's window, 0.25 V up to 0.27 V below the supply. Every temperature of each range must count at one code at least, or the bench fails. model.error_c is the largest difference in degrees of the nominal slope of its range.

These are ``signoff sim signoff/thermo.toml model --corner C`` runs on the extracted core, made before the schematic blocks gained their estimated wire loads. The CI run of commit 7088bc4, with the wire loads, printed the same figures to the last digit, since every run of the bench is a DC run:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - model error (limit 0.3 C), range 0 and range 1
     - 0.135 and 0.093 C
     - 0.144 and 0.078 C
     - 0.134 and 0.062 C
   * - points compared
     - 70
     - 68
     - 70
   * - trim code that the model gives
     - 15
     - 16
     - 13
   * - a0 (Vs at 37 C), a1, a2
     - 0.67651 V, -0.970 mV/C, -0.006 uV/C2
     - 0.67678 V, -1.008 mV/C, -0.300 uV/C2
     - 0.67524 V, -0.941 mV/C, 0.215 uV/C2
   * - largest residual of the quadratic in Vs
     - 104 uV
     - 116 uV
     - 96 uV
   * - c0, c1
     - 0.55520, 449.4 ppm
     - 0.55524, 447.4 ppm
     - 0.55512, 454.0 ppm
   * - g0, g1
     - 13.397, 46.070
     - 13.372, 45.754
     - 13.424, 46.411
   * - k0, k1
     - -14, -51 ppm/C
     - -14, -50 ppm/C
     - -15, -53 ppm/C
   * - e0, e1
     - -0.016, -0.020 mV
     - -0.025, -0.030 mV
     - -0.009, -0.013 mV
   * - rstring
     - 120.4 kOhm
     - 136.6 kOhm
     - 103.1 kOhm

The error is mostly the cubic part of Vs that a quadratic cannot follow, about 0.1 mV or 0.1 C, and it peaks at the ends of range 0. The taps move by 64 ppm of vref over 0 to 70 C, which the model leaves out (about 0.07 C in range 0 and less in range 1). The ladder's gain drifts by -14 ppm/C (range 0) and -51 ppm/C (range 1), below the 0.25 C of bow that R3-2 allowed, and the model carries it. The op-amp's offset is below 0.03 mV at every corner because the schematic has no mismatch in this run.

The planted fault ``ladder_node_moved`` puts the range-1 feedback switch on the ladder's third unit instead of its sixth. With it, the model bench at tt fits g1 = 52.72 against 46.07 and still agrees within 0.134 C, since both sides carry the fault, and the trim bench at tt misses trimmed_error (1.745 C, limit 1.2 C) and trim_step (0.630 C, limit 0.6 C). Both runs were made with ``signoff sim`` on a patched copy of the project. The fault's entry names trimmed_error.

Drift of lvt against standard devices
-------------------------------------

The channel reads a weighted difference of M1's lvt threshold and M2's standard threshold, so any drift of one NMOS type against the other moves Vs as if the die were at another temperature. The kit's corners move both types together, and its mismatch sections draw each device on its own with no drift between types. The statistics section of the kit's combined model library, which is commented out, gives each NMOS type an independent global threshold sigma of 6 mV through per-type variables that the library holds at zero. The mismatch rows of the sign-off run therefore cannot show this drift, and ``make skew`` measures it.

``make skew`` runs ``benches/blocks/skew.py``, which calls ``signoff sim benches/blocks/skew.toml`` at tt for lvt drifts of -6, -3, 0, +3 and +6 mV against the standard devices. The configuration lists the cells of the channel sign-off with the drawn core and its layout key, so every run simulates the extracted core. Its two command benches (``benches/blocks/skew_bench.py``) copy the model header that signoff supplies, set ``sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc`` in the copy right after the kit's global parameters, and run the body of ``benches/untrimmed.sp`` or ``benches/trim.sp`` against the run's netlist. The untrimmed bench runs the 30 seeds of the sign-off mismatch rows (``--samples 30``) and the trim bench runs once without mismatch. At zero drift all 30 codes equal those of ``signoff sim signoff/thermo.toml untrimmed --corner tt`` to the printed digit, and the trim bench gives the sign-off run's best code (16) and trimmed error (0.245 C). With the variable set the seeds still differ, and 3 sigma of the code stays between 6.2 and 6.6 codes at every drift. The script keeps three signoff runs going at a time with one ngspice each, writes its table to ``build/skew/skew.txt`` and fails when a simulation fails or a figure is missing. A drift that the trim cannot cover is a row of the table, not a failure. The whole run took 19 min 45 s (56 min of CPU).

The kit multiplies the variable by each instance's corner size factor, which is 1.15 for the 7/1 lvt units and 1.31 for the 7/0.5 units. A 6 mV setting therefore raises M1's threshold by about 7 mV, weighting the units by their length in the stack. Vs fell by 15.6 mV at +6 mV, about 2.2 times that shift, where the square-law weight w1 = 2.0 gives 14 mV.

The untrimmed bench takes the code that nulls the 37 C error from a line through the outputs at codes 0 and 31. At 3 mV of drift the far end already leaves the output window (down to 0.005 V at +3 mV and up to 1.58 V at -3 mV), and a clipped end bends that line. Where an end output lies outside 0.25 to 1.35 V, the code is read from the other end with the seed's volts per code from the zero-drift run, because the drift moves Vs and leaves the tap step and the gain alone. Every seed at every nonzero drift was read this way. At +-3 mV it moves the mean by up to 0.04 codes and 3 sigma by up to 0.27 codes against the bench's own line. At +6 mV, with the code 31 output pinned at 0.004 V, the bench's own line put the codes between -49.7 and -12.6. The reading shift is taken at a fixed code against the nominal range-1 line. The table is the output of ``make skew`` (tt, extracted core, ``build/skew/skew.txt``).

.. list-table::
   :header-rows: 1

   * - lvt drift (mV)
     - shift of Vs (mV)
     - reading shift at 37 C (C)
     - code needed, mean and 3 sigma
     - mean - 3 sigma to mean + 3 sigma
     - inside codes 0 to 31
     - best code, trim bench
     - trimmed error over 25 to 45 C (C)
     - within 1.2 C
   * - -6
     - +14.51
     - -15.08
     - 42.79 +- 6.18
     - 36.61 to 48.97
     - no
     - 31
     - 6.830
     - no
   * - -3
     - +7.37
     - -7.66
     - 29.21 +- 6.27
     - 22.94 to 35.47
     - no
     - 30
     - 0.404
     - yes
   * - 0
     - 0
     - 0
     - 15.20 +- 6.36
     - 8.84 to 21.55
     - yes
     - 16
     - 0.245
     - yes
   * - +3
     - -7.64
     - +7.90
     - 0.74 +- 6.47
     - -5.73 to 7.21
     - no
     - 1
     - 0.226
     - yes
   * - +6
     - -15.59
     - +16.13
     - -14.31 +- 6.60
     - -20.91 to -7.71
     - no
     - 0
     - 7.819
     - no

The trim covers lvt drift against the standard devices from -2.0 to +1.8 mV with 3 sigma of mismatch, the condition of the specification's trim-range row. A die at the mean code is covered from -3.4 to +3.1 mV. Both ends are interpolated linearly between the drifts that were run. Each mV of drift moves the reading by 2.5 to 2.7 C, so one sigma of the kit's own drift (6 mV) moves it by 15 to 16 C and leaves a trimmed error of 6.8 to 7.8 C. The trim covers about a third of that sigma with the mismatch margin kept. Only tt was run, and the standard devices' own drift was not applied.

Slope converter
---------------

The converter times one ramp against three levels sampled on the channel's own 2 pF capacitor Cs: Vlo, the channel output and Vhi. Each phase first auto-zeroes the comparator, so that top sits at the comparator's own trip point while Cs's bottom plate follows the selected level and the ramp is held at vss. The auto-zero then opens, the bottom plate is switched to vss, and top falls by Cs/Ctot times the level. The ramp, coupled into top through Cr (4 pF), brings top back to the trip point when Cr times the ramp equals Cs times the level. The count from the ramp's release to the comparator's decision is thus proportional to the level, and the ramp's slope and start, the clock, and the comparator's offset and delay cancel in the ratio 1024 (N_in - N_lo) / (N_hi - N_lo). Cr is twice Cs, so the ramp spans half the input (0 to 0.75 V for 0 to 1.5 V) and top falls by at most about 0.45 V.

Vlo is the string node 10 units above vss and Vhi the node 4 units below vref (0.1975 V and 1.1210 V at vref = 1.2 V, from the string's design ratios in tools/gen_trim_string.py), so the code is ratiometric to vref as the trim is. A reading uses those nominal levels and the nominal line of its range.

.. list-table::
   :header-rows: 1

   * - block
     - design
   * - slope_sampler
     - the channel's 1 kOhm and Cs (two 22.4 um MIM units), input switches (lvt transmission gates for vin and Vhi, an NMOS for Vlo), an NMOS that holds the bottom plate at vss, and Cr (four units of Cs's size, so the ratio holds over the MIM spread); every MIM's top plate is on top
   * - slope_ramp
     - one vbn unit (0.5 uA) into a cascoded pfet_01v8_lvt mirror, a 1/50 source of ten 2/6 units in series (about 10 nA) with its cascode, charging 6.6 pF of MIM plus about 1.4 pF of load; an NMOS 0.42/1 resets it to vss
   * - slope_comparator
     - eight lvt PMOS input units on four vbn units (2 uA), so the trip point sits about 0.5 V below vdd and top never nears a junction's forward bias; an NMOS and PMOS auto-zero pair; a quarter-size replica as the second stage, whose balance follows the auto-zeroed level; a level stage and an inverter; a weak stack that parks every node at a rail when vbn is clamped
   * - slope_control
     - the sequencer (wake wait of 512 clocks, three phases of 128 auto-zero clocks and a count of up to 4095), three count registers and a restoring divider of 12 clocks; synthesised to 699 sky130_fd_sc_hd cells (6,629 um2, 122 flip-flops)

Block figures, schematic, from the block benches (``signoff sim benches/blocks/NAME.toml BENCH --corner C``):

.. list-table::
   :header-rows: 1

   * - figure (config, bench)
     - tt
     - ss_cold
     - ff_hot
   * - ramp slope at 37 C, V/ms (ramp, slope_ramp_tran)
     - 1.250
     - 1.101
     - 1.435
   * - ramp nonlinearity from 0.075 to 0.70 V against its end-point line, mV (ramp, slope_ramp_tran)
     - 0.015
     - 0.015
     - 0.015
   * - ramp span to a 1 % slope loss, V (ramp, slope_ramp_tran)
     - 1.49
     - 1.32
     - 1.65
   * - ramp current against the reset switch's leakage (ramp, slope_ramp_leak)
     - 12,962
     - 14,057
     - 4,559
   * - sampler nonlinearity over 0.15 to 1.40 V, input-referred, mV (sampler, sampler_step)
     - 4e-6
     - 6e-6
     - 3e-4
   * - comparator trip point, V (comparator, comparator_tran)
     - 1.299
     - 0.988
     - 1.637
   * - comparator delay at Vsel 0.2, 0.7 and 1.4 V, ns (comparator, comparator_tran)
     - 438 to 439
     - 405 to 406
     - 448 to 449
   * - comparator noise at top in its deciding state, uV rms (comparator, comparator_noise)
     - 57.5
     - 53.4
     - 71.6
   * - comparator supply current while counting, uA (comparator, comparator_tran)
     - 2.45
     - 2.40
     - 2.50

The sampler's own figures are near zero only because nothing but linear capacitors sits on top: a trial 20 um2 junction on top raised its nonlinearity to 0.067 mV input-referred, so the comparator's auto-zero switch is minimum size. The kit's MIM model is an ideal capacitor, so the MIM's own voltage coefficient is not in these figures. The comparator and linearity benches run with gmin = 1e-15: with the default gmin of 1e-12 S on every junction, top drifted by -211 uV/ms at a Vlo phase and -69 uV/ms at a 1.4 V phase at ff_hot, a level-dependent drift that read as nonlinearity. The comparator's bench also runs at reltol = 1e-5, at which its phases scattered by less than 50 ns. The linearity bench keeps the sign-off's reltol = 1e-4: rerun as plain ngspice in a copy of its tt run folder, it read the same 17 codes as at 1e-5 (inl_lsb 1.3125, inl_analog_lsb 0.505 against 0.498 LSB) in 138 s of CPU against 277 s; steps of up to 2 us gained 5 % and left the slot-end windows without a time point.

Control logic in the benches
   Every converter bench runs rtl/slope_control.sv in Icarus through d_cosim (benches/control.inc), with a d_osc clock in the event domain, so the analog solver steps with the ramp and the switch edges and not with the clock. Three facts of d_cosim set the logic's timing. When an output of the Icarus image changes more than d_cosim's delay before the analog time that Icarus has reached, d_cosim cuts the analog step back, the solver then often steps to a time before the change, and the shim prints "time reversal" errors, which void a sign-off run; a delay longer than the steps around a change avoids the cut. An output change that comes inside the delay of the one before it was lost (the auto-zero's fall never reached the analog side with a 1 us delay). So d_cosim's delay is 480 ns, and the logic registers every output and keeps every change at least two clocks after the one before; the logic testbench checks that spacing. All outputs land 480 ns after their clock edges, a constant offset of about two counts in every phase. Last, d_cosim runs one analysis a session: a second analysis re-initialises the image ("This VVP simulation has already run and can not be reused"), so a bench with the logic has exactly one transient, and the whole-sensor bench is a script that runs its trim search and its conversion as two ngspice runs.

Comparator chatter
   While top floats at the trip point, between the auto-zero's opening and the bottom plate's switch to vss, the comparator's output toggles for about a microsecond. The logic ignores cmp for 8 clocks after the ramp's release and counts a crossing only after cmp has been seen low; cmp still high at the end of the blank is a crossing there (an input at or below vss reads code 0).

Conversion timing
   One whole-sensor conversion was timed at tt before the bench list was fixed: reading 0 (37 C, range 1, the trim code from the channel's DC output, start at 2 us from sleep at t = 0, extracted core), ``signoff sim signoff/thermo.toml convert --corner tt``, with four such jobs and other simulations side by side on 8 cores. The trim search (two DC points) took 29 s and the conversion transient about 190 s (4,733 time points, start to done 1.10 ms). The same conversion deck, rerun as plain ngspice in a copy of its run folder, gave:

   .. list-table::
      :header-rows: 1

      * - transient settings
        - time points
        - CPU time
        - code
      * - reltol 1e-4, steps to 0.48 us
        - 6,793
        - 285 s
        - 616
      * - reltol 1e-3 with KLU, steps to 0.48 us
        - 4,748
        - 184 s
        - 615
      * - reltol 1e-3 with KLU, steps to 2 us (the bench)
        - 2,332
        - 129 s
        - 614

   Two codes are 0.04 C in range 1. With reltol 1e-4 and no KLU, a 300 us stretch of the same transient took 171 s, 153 s with KLU. The bench list therefore keeps four whole-sensor conversions a corner, each its own job, and the linearity bench runs the converter alone.

Sleep mode
   power_switch makes sleep from wake, passes iref from the pin to the inner net through a PMOS (on when awake), holds the pin at vdd through a weak stack, clamps the inner iref net and vbn to vss and g to vdd, and takes the string off vref through eight lvt PMOS units in a well on vref (about 0.2 kOhm against the string's 120 kOhm, a fixed share of vref that the trim takes up). The op-amp cuts its weak stack, holds sense low, first at vdd and its output at vss. pin_pulls cuts both of its stacks at vdd and holds the pull-down gate low. The trim decoder meets each pin with wake in an and2 of its own (a kept submodule at synthesis), so a pin left floating in sleep draws no crowbar current. Every channel bench runs with these devices present and awake.

Not yet built
   The converter's blocks are schematics with no layout, and the converter has no model or datasheet section yet. The control logic has not been taken through the stock OpenROAD flow (the three conv_flow rows are pending). No netlist joins the logic's gate netlist to the analog nets: every bench joins the RTL through d_cosim, so a wrong port order between the gate netlist and the switch drivers would pass (review R9-10).

Sleep current by block
   At tt the sensor draws 2.05 nA in sleep: 0.42 nA from vdd into the analog blocks and 1.65 nA of the control logic's Liberty leakage at tt (``signoff sim signoff/thermo.toml sleep --corner tt``, extracted core; the Liberty figure is printed apart because d_cosim draws no current). vref and iref give nothing measurable (below 0.01 nA), and the pins' drivers 0.002 nA. Of the analog share, the block benches give the converter's parts at tt, 37 C: the comparator 0.036 nA, the ramp 0.009 nA and the sampler 0.002 nA, which leaves about 0.37 nA for the channel with its sleep switches. At ss_cold the bench prints 1.94 nA and at ff_hot 5.80 nA, of which 4.16 nA is analog (``--corner ss_cold`` and ``--corner ff_hot``). The bench adds the logic's leakage from its tt Liberty at every corner, so these two figures leave out the logic's own leakage at ss_cold and ff_hot, which at ff_hot is several times the printed total. The iref hold is a weak stack: with the chip mirror's own supply 20 mV above vdd, 7.2 nA flows through it into vdd at tt (printed by the bench as iref_20mv_offset_na, not judged).

Energy of a reading
   One on-demand reading at 37 C (range 1, code 16) takes 96.2 nJ at tt: 63.8 nJ from vdd, vref and iref between the start and the return to sleep, and 32.4 nJ of the logic's switching energy from its Liberty, 31.1 nJ of it the clock of its 122 flip-flops (``signoff sim signoff/thermo.toml conv_energy --corner tt``, extracted core). The channel draws about 57 uW awake, so most of the analog share is the 128 us wake wait and the three phases. Gating the clock of the idle registers is the plain way towards the 50 nJ stretch limit.

CI time of the converter
   The converter's benches took about 45 CPU-minutes of CI beyond the channel's 153, and CI missed its 30 minutes and 180 CPU-minutes (2,052 s and 197 CPU-minutes on a clean clone of 3519010, 2,661 s and 252 CPU-minutes on 9b6b269 on the same machine later the same day, with every bench 30 to 70 % slower). Three attempts cut the converter's share, each recorded with its figures above:

   1. The logic spaces its output changes two clocks apart, so d_cosim's delay could grow from 240 to 480 ns and the transients no longer step at 0.24 us.
   2. The whole-sensor conversion runs at reltol 1e-3 with KLU and steps of up to 2 us (285 s of CPU to 129 s a conversion, two codes of difference), and its trim search takes two DC points instead of five.
   3. The linearity bench runs at the sign-off's reltol of 1e-4 instead of 1e-5 (277 s to 138 s a corner, the same codes); steps of 2 us there gained 5 % and were not kept.

   What remains is set by the rows: four conversions from sleep at each corner, each its own job, whose start-up and switching events hold about 2,300 time points of a 6,800-equation netlist. Cutting the untrimmed bench's search to the line through codes 15 and 16 would save about 10 CPU-minutes (0.07 codes at most from the bracketing pair over the 90 seeds of the 3519010 run), but it gives up the bench's check against a bowed trim law, which its stand-in tests hold, and was not made. ci_time stays pending.

Design failures
---------------

d_cosim time reversal
   With d_cosim's default output delay of 1 ns, every output change of the Icarus image came more than the delay before the analog time that Icarus had reached, so d_cosim cut the analog step back, the solver stepped short of the change, and the shim printed "time reversal" errors (50 in one conversion), which void a sign-off run. An output delay of 480 ns, longer than the steps around an output change, removed them.

Lost control outputs
   With a 1 us output delay the auto-zero rose but never fell on the analog side: the select's change 250 ns later replaced the pending one. The logic now registers every output and spaces every change two clocks apart, with the delay at 480 ns; the testbench fails 134 checks when the open steps take one clock.

One analysis a session
   The first whole-sensor bench took its trim from DC points and then ran the conversion in the same deck. d_cosim re-initialises at every analysis and Icarus cannot run an image twice, so every analysis after the first ran with no logic at all. The bench is now a script that runs the trim and the conversion as two ngspice runs.

False crossing after the auto-zero
   The first converter run read code 2047 for 0.8 V: the high-reference phase ended two clocks after the ramp's release, because the comparator chattered while top floated at its trip point and the logic, whose outputs land 480 ns late, saw cmp low and then high inside its first counts. The logic now ignores cmp for 8 clocks and counts only after cmp has been seen low.

Conversions at the corner's temperature
   The convert script first put ``.options temp`` ahead of the control section, which the header's ``.temp`` overrode, so three readings ran at 27 C and read 27.19 C (error 2.2 to 17.8 C against their targets). The temperature is now set inside the control section. The script also took a deck's own ``error_c = ...`` line for an ngspice error; it now matches ``Error:``.

Decoder pins buffered
   Flattening the decoder after its pin gates were mapped left the gates' port names as aliases, and Yosys inserted a buffer for each, so every pin reached a buf_1 before its wake gate. The aliases are now hidden before the last clean, and a test checks that every pin reaches only an and2 with wake.

String switch well on vdd
   The string switch's first cut had its well on vdd, so the body effect moved its on-resistance, and every tap, with the supply: supply_shift rose from 0.030 to 0.094 C at ss_cold (CI run of 3519010). With the well on vref it reads 0.031 C (``signoff sim signoff/thermo.toml supply --corner ss_cold``).

Model without the string switch
   With the sleep switches in the channel, the model bench read 1.14 C against its 0.3 C limit at tt, because its string and gain decks fed the string straight from vref while the channel reaches it through the string switch: about 1.9 mV across 0.2 kOhm at 10 uA, a 0.16 % scale of every tap, 48 mV at the range-1 output. Both decks now reach the string through the awake switch, and the model agrees within 0.11 C at tt (``signoff sim signoff/thermo.toml model --corner tt``).

Energy read from a stale logic
   One energy run read code 2047 in 0.65 ms and met its row with 36.8 nJ, because the control logic was rebuilt under it. The bench now fails unless its code and duration are a reading's, and its measures are checked.


Mirror in triode
   The first candidate ran its mirror at W/L 0.6 and 4.2 uA, so the mirror gate fell to 0 V at ss and 0 C and Vs moved 3.7 mV over the supply range. A larger mirror W/L, 3 uA branches and a lower vcp fixed it.

Cascode window at ff and 70 C
   With a standard-threshold follower, x reached 1.44 V against 1.50 V at the mirror drain, which put M7 in triode. An lvt follower, vcn near 1.18 V and an lvt M5 keep x inside the window.

Cell with no valid operating point
   A candidate with five M1 columns against 9 by 4 M2 units had no valid point (Vs at 1.06 V with a rising TC) and was dropped.

Follower loop margin
   With 4 pF at x and 1.5 uA in the follower, the loop had 39 degrees at tt, set by the 37 pF mirror gate pole near 185 kHz. The capacitor is now 7.2 pF with 2 uA in the follower, for 60 degrees or more at every corner.

Range-0 curvature
   The first landed cell bent 2.1 to 2.4 C over 0 to 70 C against the 0.8 C limit. Its units had been paired on the bins' base mobility exponents, but the kit adds length and width terms, and the effective values differed by 0.61 (-1.22 lvt against -1.83 standard), so the mobility drift was never removed. The ideal-ratio check of the third attempt kept that drift, so it could not separate it from the devices' moderate-inversion bend. The fourth attempt closed the row. The attempts are recorded below.

   1. Units in bins with matched base exponents (candidate o): 2.07 to 2.42 C.
   2. Single units in other bin pairs: 2.6 to 3.9 C.
   3. Lower w1 (candidates q and r of the first tables): 0.29 to 1.65 C, but Vs fell to 0.67 to 0.74 V, below the op-amp input floor of the time, and the trim closure failed by up to 2.8 C.
   4. Units paired on effective exponents (lvt 7/1 and 7/0.5 against standard 7/1), Vs near 0.68 V and the corner shift pulled back by the 0.5 um units (candidate p, design-point table above): 0.13 / 0.44 / 0.33 C at tt / ss / ff in the tables and 0.14 / 0.40 / 0.36 C in the linearity bench on the schematic (``signoff sim signoff/thermo.toml linearity --corner C``). The op-amp input and the crossing point followed (design point above).

Start-up without the leg
   The 7.2 pF at x holds x low while the supply ramps, so the mirror conducts early and the cell starts from all nodes at zero even with the start-up leg cut (76 us at tt with the leg cut, in a run of the startup bench on a patched copy). A cut leg therefore does not move the ramp figures. From the cell's zero-current state (x and the mirror gate at the rail, Vs at 0, supply up) the cell stays off without the leg (Vs 31 mV after 300 us at tt) and settles in about 100 us with it. The startup bench runs that case too, and the range-1 start-up row takes the worst of it and the ramp cases, so the planted leg fault fails startup_r1. A bench that stops with an error does not count as a caught fault, and the sign-off run's goals can bound only the figures of specification rows, so the off-state case could not stand apart as a goal.

Op-amp swing at ss_cold
   The first op-amp swung to 1.362 V at ss_cold, 12 mV above the top of the output window. Three load stacks and three second-stage source units at the same current density raised it to 1.399 V.

Op-amp systematic offset
   Second-stage source devices of a different current density from the load gave 30 mV of gate-source mismatch and 0.8 mV of offset. The source devices now match the load's density.

Op-amp offset sigma
   A 300 um2 input pair gave 0.513 mV. Twelve 6/5 units a side (360 um2) give 0.475 mV.

Dead-bias pull current
   A four-unit weak stack drew 210 nA at ff_hot. Eight units draw 104 nA.

Narrow long pull devices
   Pull devices at w = 0.42 um (bin 41) stopped ngspice at ss with a non-positive Pclm. All pull devices are 0.75 um wide.

Pull-down strength
   Three 0.42/16 units in series pulled 1.5 to 2 uA at ff_hot. A pull-down mirrored from a long PMOS stack draws 0.20 uA at ff_hot and 0.07 uA at ss_cold.

Slow closed-loop DC sweeps
   Under the sign-off run's simulator settings (compatibility mode hsa), channel DC points fell back to gmin stepping at nearly every point. The cause is that ngspice runs the whole operating-point search at every DC point in that mode, so every point is a cold start. The benches now solve only the points their figures need (Operating-point searches).

Follower loop at fast and cold
   With 7.2 pF at x (60 um by 60 um) the follower loop had 61.0 degrees at fast_cold and 58.7 degrees at ff, 1.98 V, 0 C with low capacitors (``make crossings``, schematic), against 66.2 degrees at ff_hot. The capacitor is now 70 um by 70 um (about 9.8 pF), which gives 66.6 and 64.5 degrees there and fits over the mirror array without growing the core. Range-1 start-up at ss_cold grew from 75.5 to 80.8 us (startup bench, extracted core). The extracted netlist changed with the capacitor, and the 30-seed untrimmed sigma moved from 1.00 to 1.07 C to 1.13 to 1.20 C (``.ci/run``, extracted core). The capacitor carries no DC current and no transistor changed size, so the move is read as a new draw of the sample set. It lies within the scatter that 30 seeds allow (about 13 %) and below the 1.5 C limit.

Core mismatch bench temperature
   The ``core_mismatch`` bench printed its figures as Vs at 37 C but took them from an operating point at the corner's temperature (27 C at tt), so it read 0.685 V where the channel benches read 0.676 V. It now takes a one-step temperature sweep at 37 C.

Bench faults
   Several bench faults were met and fixed: vectors made inside a control loop were lost at the next analysis (persistent values now live in the const plot), ``>`` in a ``let`` was read as output redirection, a failed measure of an unsaved vector wrote 0, and a deck's own ``.temp`` is refused by the sign-off run (points at 37 C are one-step temperature sweeps from 37 C, and the function transient sets 37 C after its search). A loop check that wanted the phase within 10 degrees of 0 at 10 Hz refused the follower loop, whose dominant pole lies near 20 Hz; the sweep now starts at 0.1 Hz, where a loop is still refused beyond 10 degrees (on the schematic all three loops read within 0.3 degrees of 0 there at tt, ss_cold and ff_hot, ``signoff sim signoff/thermo.toml loop --corner C`` with the phase printed for the purpose). ``vector(n)`` holds 0 to n-1, not zeros, which gave a start-up ripple of 4 V in a stand-in test until every such vector was multiplied by 0.

Loop bench out of range
   At ss_cold (0 C) and ff_hot (70 C) range 1 sits far outside its output window, so the op-amp saturated and its loop gain read -49 dB with no unity crossing. The loop bench now prints the output at the corner's temperature and then measures every loop with the die at 37 C, while the corner still sets process, supply and passives.

Range-1 start-up on a clipped rail
   At ss_cold (0 C) and ff_hot (70 C) range 1 lies outside its 25 to 45 C window, so its start-up cases settled onto a clipped output (11.8 us at ff_hot with vout at 0.006 V) and the row measured nothing useful. Every range-1 case now runs with the die at 37 C at every corner, and range 0 stays at the corner's temperature.

False off state from uic
   The off-state start first used ``uic`` with ``.ic`` values. ``uic`` takes every node without a value as 0, vdd included, and charged the mirror gate to 3.6 V in the channel's case and 3.2 V in ``core_startup_held`` instead of the rail. The ``.ic`` values are now held through an operating point with every source up, and the bench reads x, g and vs back at t = 0 and stops when a net is missing or the start state did not hold.

Probes into a flat extracted core
   The extracted core is flat and keeps only its pins, and the sign-off run renames an inner path only where the drawn cell is instantiated at a deck's top level. The benches reached the mirror gate as ``xdut.xchannel.xcore.xcell.g``, which would not resolve on the extraction. The mirror gate g and the start-up sense node sd are now pins of the core, labelled in the layout's top cell, and benches probe them at the channel level.

Stand-in tests tied to the product's constants
   The bench tests ran each bench's control section on stand-in circuits but read the nominal lines from ``benches/transfer.inc``, so moving the crossing point to 39 C failed six tests whose answers had been worked out for the old lines. The tests now include a fixed copy of the old lines from ``tests/cases``.

Layout, first DRC run
   The array routine reused its row coordinate inside the stub loop, returned a wrong top edge, and drew the guard ring through the last rows, which failed 43 rule groups. The top edge is now taken before the loop.

Layout, latch-up spacing
   Magic's rules LU.2 and LU.3 (diffusion more than 15 um from a tap) failed in the 100 um wide arrays. A tap strip now runs between every two array rows and joins the ring at both ends.

Layout, rows of unequal unit widths
   With rows that mixed unit widths, the gate bar and the stubs followed the widest strip, which left gates and drains of the narrower stacks open in LVS. Each stack's bar now sits at the row's widest strip and its stubs inside the narrowest.

Crossings table parser
   The first ``make crossings`` run refused the op-amp benches, because a figure printed more than once in a run is summarised as its lowest and highest values (``below=0.55..0.73``), which the table script took for a garbled line. Ranges are now kept and printed as such.

Model bench, lost tap level
   The gain deck read the loaded tap after an operating point and used it to place the input steps, but the next analysis made a new plot and the level was gone. It is kept in the const plot now, as the other benches keep their scalars.

Untrimmed code through a clipped end
   The untrimmed bench takes the code that nulls the 37 C error from a line through the outputs at codes 0 and 31. Under 3 mV or more of lvt drift one end leaves the output window and the line bends (at +6 mV it gave -49.7 to -12.6 codes). The bench now also prints both end outputs and the target, and the skew summary reads the code from the end that stays inside the window. The sign-off rows are unchanged, since no end clips without drift.

Trim bench under the skew run's seeds
   One ``signoff sim`` call with ``--samples 30`` ran the trim bench 30 times with mismatch as well. The skew script now makes one call a bench, and the trim bench runs once without mismatch.

Model bench window at ss_cold
   The model bench first asked that every point of the trim code lie inside the output window. In the first CI run, range 0 at the trim code read 0.2501 V at 70 C and ss_cold, 0.1 mV above the window's floor, so any small shift would have failed the bench although the code 8 below still covered that temperature. The bench now asks that each temperature of a range be compared at one code at least.

Command benches that did not read the netlist
   The first logic and flow benches ran the RTL and the flow from source alone, and the sign-off command refused their figures, since nothing tied them to the netlist that the channel simulates. The logic bench now also runs its testbench and reset test on the gate netlist that the run supplies, and the flow script proves with a SAT miter in Yosys that the routed netlist computes the same logic as that gate netlist.

Logic bench and the decoder's wire loads
   Once the decoder netlist carried its estimated wire loads, the logic bench's reader refused the capacitor lines as devices that are no cell instance, and 13 tests failed. A capacitor from a net to vss is now passed over as carrying no logic; a capacitor between two signals still fails.

Iref loop probe without the op-amp
   The first probe of the iref loop ran the core alone and read 78 degrees at 0 pF. The channel's loop bench reads 65 degrees, because the op-amp's tail, sink and sense gates load vbn. The margin is taken from the channel bench only.

Ripple bench at 37 C only
   The first ripple bench read both ranges at 37 C, but range 0 at 70 C reads about 25 % more (0.0155 against 0.0124 C/mV at ss_cold on the schematic, R6-1). The bench now reads both ends of each range.

Start-up bench time
   The added range-0 cases brought the start-up bench to about 320 s a corner on the extracted core, and the planted start-up fault runs it again at every corner. Every run now stops 230 us after iref with a 1 us largest step (260 s at tt, figures within 0.05 us), and the two sign-off configurations run side by side. In the CI run of 62ac32d the three faults took 732 s, running side by side.

Fifteen-unit filter chain
   Attempt 3's input filter, fifteen res_high_po units in series, nearly doubled the Newton iterations of every operating-point search of the channel, because gmin stepping shunts each internal node of the chain. Drawn as three long units it costs about 15 % over the op-amp before the repair (attempt 4).

Swing walk that never ended
   The first span walk used ``continue`` inside a nested ``if`` of a ``while`` loop, and the stand-in test ran until its 300 s time-out. A comparison written with ``<`` inside ``let`` was read as input redirection at the same time. The walk now uses plain flags, and ``lt`` and ``gt`` in expressions.

Bench order
   The benches were listed longest first in the sign-off configuration to shorten CI's tail, but the sign-off starts them in the order of the locked rows, so the list was put back. The model bench, whose rows come late, still ends last.
