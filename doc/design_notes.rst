Design notes
============

Design point
------------

The cell is sized from device tables and candidate-cell curves made by ``make tables`` (``tools/gmid.py`` sweeps the schematic's own unit instances at 0, 27 and 70 C and at tt, ss and ff, and ``tools/design_point.py`` reads them). Candidate cells in the tables run the cascoded topology with ideal cascode bias lines and a bench vbn, so their figures are schematic figures with an ideal bias. ``tools/gmid.py --write-cell`` types the chosen candidate out as ``spice/thermo_cell.spice``, so the tables and the schematic use the same units.

The table below is the output of ``python3 tools/design_point.py --tables build/tables`` (schematic, ideal bias). The closure column is the margin left of the 8.5 C half trim range after the corner error at 37 C, three times 1.3 sigma, and 0.3 C. The sigma adds the plan's allowances for the op-amp (0.5 mV), string and ladder (0.3 mV) and the rest (0.2 mV) to the simulated threshold and mirror terms.

.. list-table::
   :header-rows: 1

   * - candidate
     - w1
     - corner
     - Vs at 35 C (V)
     - TC (mV/C)
     - range-0 INL (C)
     - shift of Vs at 37 C (mV)
     - sigma (mV)
     - M1 headroom (V)
     - I1 (uA)
     - closure margin (C)
   * - o (chosen)
     - 2.80
     - tt / ss / ff
     - 0.822 / 0.824 / 0.820
     - -0.918 / -0.919 / -0.918
     - 2.24 / 2.07 / 2.42
     - 0 / +1.89 / -1.90
     - 1.00 / 0.99 / 1.00
     - 0.212 / 0.210 / 0.213
     - 2.95 / 2.66 / 3.26
     - 3.99 / 1.95 / 1.91
   * - b
     - 2.65
     - tt / ss / ff
     - 0.798 / 0.800 / 0.795
     - -0.898 / -0.900 / -0.896
     - 2.21 / 2.01 / 2.40
     - 0 / +2.59 / -2.63
     - 0.96 / 0.96 / 0.97
     - 0.230 / 0.229 / 0.232
     - 3.26 / 2.94 / 3.61
     - 4.04 / 1.18 / 1.11
   * - q
     - 2.21
     - tt / ss / ff
     - 0.740 / 0.745 / 0.735
     - -0.890 / -0.902 / -0.879
     - 1.42 / 1.21 / 1.65
     - 0 / +5.11 / -5.23
     - 0.88 / 0.88 / 0.88
     - 0.299 / 0.294 / 0.303
     - 1.87 / 1.68 / 2.06
     - 4.37 / -1.38 / -1.49
   * - r
     - 1.86
     - tt / ss / ff
     - 0.674 / 0.681 / 0.667
     - -0.929 / -0.951 / -0.909
     - 0.53 / 0.29 / 0.76
     - 0 / +6.86 / -7.04
     - 0.82 / 0.83 / 0.82
     - 0.367 / 0.360 / 0.374
     - 1.18 / 1.06 / 1.31
     - 4.77 / -2.64 / -2.78

Candidate o closes the trim range at every corner with 1.9 C in hand. Closure for o at ss is 2.05 C of corner error plus 3 x 1.3 x 1.08 C plus 0.3 C, which is 6.56 C against 8.5 C. Candidate b misses the TC budget of -0.9 mV/C at ff, and q and r fail the closure and put Vs below the op-amp's 0.75 V input floor.

.. figure:: vs_temperature.png

   Vs of candidate o against temperature at ss, tt and ff (schematic, ideal bias, from ``make tables``; the plot is written by ``tools/plot_vs.py``).

Devices and bins
----------------

.. list-table::
   :header-rows: 1

   * - device
     - units
     - bin
     - reason
   * - M1, nfet_01v8_lvt
     - 4/19, 5 in series, 4 in parallel (1,520 um2)
     - nlowvt_model.17
     - ute -1.10, matched to M2
   * - M2, nfet_01v8
     - 6/6, 12 in series, 4 in parallel (1,728 um2)
     - nshort_model.10
     - ute -1.12; its W/L sets w1 = 2.8 and Vs near 0.82 V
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

These come from the design-time block benches in ``benches/blocks`` (schematic), run as ``signoff sim benches/blocks/NAME.toml BENCH --corner C``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - Vs at 35 C (V), core bench ``core_vs``
     - 0.8222
     - 0.8242
     - 0.8201
   * - mismatch sigma of Vs at 37 C, 30 seeds (mV), ``core_mismatch``
     - 0.768
     - 0.761
     - 0.773
   * - follower loop phase margin, ``core_loop``
     - 67.3 deg
     - 74.6 deg
     - 60.6 deg
   * - start-up leg residual, ``core_startup``
     - 2.2 pA (0.26 ppm)
     - 1.8 pA
     - 3.8 pA (0.52 ppm)
   * - op-amp input offset sigma, 30 seeds (mV), ``amp_offset``
     - 0.475
     - not run
     - not run
   * - trim step (mV), ``tap_dc``
     - 0.550
     - 0.550
     - 0.550
   * - source resistance at the mid tap (kOhm), ``tap_dc``
     - 26.6
     - 29.8
     - 23.3

The tap-step and resistance figures were taken before the string was re-centred on Vs at 35 C (0.8222 V) with a 0.508 mV step, which is 0.55 C of the cell's TC at tt.

Design failures
---------------

Mirror in triode
   The first candidate ran its mirror at W/L 0.6 and 4.2 uA, so the mirror gate fell to 0 V at ss and 0 C and Vs moved 3.7 mV over the supply range. A larger mirror W/L, 3 uA branches and a lower vcp fixed it.

Cascode window at ff and 70 C
   With a standard-threshold follower, x reached 1.44 V against 1.50 V at the mirror drain, which put M7 in triode. An lvt follower, vcn near 1.18 V and an lvt M5 keep x inside the window.

Cell with no valid operating point
   A candidate with five M1 columns against 9 by 4 M2 units had no valid point (Vs at 1.06 V with a rising TC) and was dropped.

Follower loop margin
   With 4 pF at x and 1.5 uA in the follower, the loop had 39 degrees at tt, set by the 37 pF mirror gate pole near 185 kHz. The capacitor is now 7.2 pF with 2 uA in the follower, for 60 degrees or more at every corner.

Range-0 curvature
   The cell bends 2.1 to 2.4 C over 0 to 70 C against the 0.8 C limit. Matched mobility exponents do not remove the bend. A bare crossing of the M1 and M2 stacks with an ideal current ratio already bends 2.2 C, so the bend comes from the devices' moderate-inversion characteristics, not from the mirror. The attempts so far are recorded below. The row stays open.

   1. Units in bins with matched mobility exponents (candidate o): 2.07 to 2.42 C.
   2. Single units in other bin pairs: 2.6 to 3.9 C.
   3. Lower w1 (candidates q and r): 0.29 to 1.65 C, but Vs falls to 0.67 to 0.74 V, below the op-amp input floor, and the trim closure fails by up to 2.8 C.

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
   Under the sign-off run's simulator settings (compatibility mode hsa), channel DC points fall back to gmin stepping at nearly every point and take about 2 s each. The cause inside ngspice was not found. Benches keep their sweeps short (2 C steps in range 0 for the swing search).

Bench faults
   Several bench faults were met and fixed: vectors made inside a control loop were lost at the next analysis (persistent values now live in the const plot), ``>`` in a ``let`` was read as output redirection, a failed measure of an unsaved vector wrote 0, and a deck's own ``.temp`` is refused by the sign-off run (points at 37 C are one-step temperature sweeps from 37 C, and the function transient sets 37 C after its search). A loop check that wanted the phase within 10 degrees of 0 at 10 Hz refused the follower loop, whose dominant pole lies near 20 Hz; the sweep now starts at 0.1 Hz, where a loop is still refused beyond 10 degrees (on the schematic all three loops read within 0.3 degrees of 0 there at tt, ss_cold and ff_hot, ``signoff sim signoff/thermo.toml loop --corner C`` with the phase printed for the purpose). ``vector(n)`` holds 0 to n-1, not zeros, which gave a start-up ripple of 4 V in a stand-in test until every such vector was multiplied by 0.

Loop bench out of range
   At ss_cold (0 C) and ff_hot (70 C) range 1 sits far outside its output window, so the op-amp saturated and its loop gain read -49 dB with no unity crossing. The loop bench now prints the output at the corner's temperature and then measures every loop with the die at 37 C, while the corner still sets process, supply and passives.
