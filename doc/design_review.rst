Design review
=============

The channel plan was reviewed once before design work, by reviewers who saw only the requirements and the plan. Each finding below is numbered as in that round (DR1 to DR16). A second reading of the plan gave two more cases (R2-1 and R2-2). A review of the first landed design against the revised plan gave R3-1 to R3-5, and a reading of the landed benches gave L1 to L4. The second design point, the drawn core and the changed core pins were reviewed once more (R4-1 to R4-4). A review of the drawn channel gave R5-1 to R5-6, and the repairs it asked for were reviewed once more before landing (R6-1). A review of the landed repairs on a clean clone gave R7-1 to R7-4, and the changes that answer them (the ripple repair landed, benches with fewer operating points, the time record) were reviewed once more, by one reviewer who ran stand-ins, full sweeps and crossings one simulation at a time (R8-1 to R8-6). The converter's plan was reviewed before any design work (C1 to C5). The first cut of the converter and the sleep mode changed or filled in that plan in eight places, and one independent reviewer, who read the changes and ran scratch simulations and Icarus runs of their own, found R9-1 to R9-11 in them after the first cut was built. A reading of the landed documents gave R10-1. The last column names the test or run that shows the fault is gone.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A fixed 0.5 mV tap step left the code needed at ss_cold near 34 and at ff_hot near -3, outside 0 to 31, and no w1 met both the trim cover and the mismatch row.
     - blocker
     - Closure is stated with margin (corner error plus 3 times 1.3 sigma plus 0.3 C within half of 31 steps), the step follows the simulated TC and the sigma is designed to 1.1 C.
     - untrimmed bench, 30 seeds at tt, ss_cold and ff_hot (trim_cover, mismatch_sigma); the design-point table in the design notes
   * - DR2
     - The mirror term used one device's sigma instead of the pair's, and the op-amp load was missing, so the split came to 1.6 mV against 1.0 mV.
     - major
     - New split and areas, with the pair factor and the op-amp load counted.
     - untrimmed bench, which prints vs, vtap and the op-amp input difference over 30 seeds
   * - DR3
     - Unmatched mobility exponents in the widest bins cut the TC to about -0.7 mV/C, so a fixed step failed trim_step.
     - major
     - Units are chosen in bins with matched exponents and the tap step follows the worst-corner TC.
     - device tables and design point (make tables); trim bench step_c at every corner
   * - DR4
     - Large-area cell devices near W/L of 1 drew 18 and 8 uA.
     - major
     - M1 and M2 are series stacks of bin-sized units at about 3 uA a branch.
     - power bench at tt
   * - DR5
     - The follower-driven mirror is a local loop that oscillated without a capacitor at x.
     - major
     - A kit capacitor at x, sized with margin.
     - loop bench follower_pm_deg, which both phase-margin rows take as their lower bound at every corner; startup bench vs_ripple_mv
   * - DR6
     - A start-up leg keyed on node x cannot tell on from off, and a DC solve always finds the on state.
     - major
     - The leg senses the cell output against an iref-derived level, injects a bounded current while off, and turns off with its gate at a rail.
     - startup bench from all nodes at zero at every corner and at 1.98 V, and from the cell's off state, which startup_r1 takes as one of its cases; the planted fault that opens the leg fails startup_r1
   * - DR7
     - The two ranges' lines cross where vs equals vtap, so lines chosen apart put range 0 about 3 C off after a range-1 trim.
     - major
     - Both nominal lines pass through one point of the tt run.
     - function bench, both ranges (function_tt, function)
   * - DR8
     - The gain formula left the tap resistance out of the numerator, and a model fitted with a stiff tap would be far off.
     - major for the model
     - Formula corrected; the model's gain is fitted with the string attached and the taps from the unloaded string.
     - model bench at every corner (model_agreement): the gain of each range comes from the gain stage with the string attached, and the model agrees with the transistors within 0.15 C at the trim code and 8 codes either side
   * - DR9
     - With iref absent the output rested near the tap, a plausible body temperature.
     - minor
     - A pull that needs no bias drives vout to the top rail when vbn is dead; the vref tolerance goes in the datasheet.
     - startup bench: the run with iref absent stops the bench unless vout rests at 1.45 V or more, and the run with iref 100 us late is part of startup_r1
   * - DR10
     - The netlist form (nf, wide or narrow instances) moved vs and its corner shift by several mV.
     - major
     - The schematic is written as the layout's unit instances, repeated, with no nf, m= or mult=.
     - device tables on the schematic's units; every channel bench simulates the extracted core, whose layout matches the schematic in LVS (thermo_core run)
   * - DR11
     - Without the follower, M1 sat within a few tens of mV of saturation at 1.62 V and vs moved 3.7 mV over the supply range.
     - major
     - The follower lifts x by one gate-source voltage, and M1 keeps 0.15 V above its saturation voltage at ss_cold.
     - design point headroom column; supply bench at every corner; linearity bench at ss_cold
   * - DR12
     - A 10 um transmission gate at a 0.8 V tap measured 3.35 kOhm at ss_cold, moving the range-1 gain by 7 %.
     - major
     - Wide nfet_01v8_lvt tap switches and a range switch sized against the loop at ss_cold.
     - trim bench at every corner; loop bench at ss_cold
   * - DR13
     - The kit's mismatch models carry no lvt-against-standard drift, and 6 mV on either type moves the reading by 16 to 23 C.
     - major (product)
     - A recorded skew run and a plain statement in the datasheet.
     - make skew (tt, extracted core, 30 seeds), recorded in the design notes and the datasheet: the trim covers lvt drift against the standard devices from -2.0 to +1.8 mV with 3 sigma of mismatch, and 6 mV moves the reading by 15 to 16 C; the standard type's own drift was not applied
   * - DR14
     - The op-amp tail left saturation at the lowest vs.
     - medium
     - A tail with a low saturation voltage and the margin printed. Since the second design point vs falls to 0.64 V at 70 C, and the tail keeps 0.07 to 0.14 V at 0.63 V of input at every crossing corner (R3-3).
     - span bench prints the lowest tail voltage (0.24 V at ss_cold, extracted core); linearity bench prints the lowest vs; amp_dc at the crossings (make crossings)
   * - DR15
     - A floating decoder input settled near mid-rail, drew crowbar current and selected an undefined code.
     - medium
     - Weak pulls give every trim and range pin a default (code 16 in range 0).
     - supply bench: open pins stop the bench unless they read within 0.05 C of code 16 driven in range 0
   * - DR16
     - Unmatched mobility exponents bent range 0 by about 3 C.
     - major
     - The first fix compared the bins' base exponents, which the kit's length and width terms move, so the landed units still differed by 0.61 in effective ute and range 0 bent 2.1 to 2.4 C (R3-1). Units are now paired on their effective exponents (lvt 7/1 and 7/0.5 at -1.01 against standard 7/1 at -0.89) and vs sits near 0.68 V.
     - design point (make tables) prints effective ute and kt1 for every candidate; linearity bench at every corner
   * - R2-1
     - Both phase-margin rows judged the op-amp loop only, so a follower loop at 20 degrees would ship.
     - major
     - Each phase-margin row reports the lower of the op-amp margin in its range and the follower-loop margin.
     - loop bench pm_r0_deg and pm_r1_deg at every corner; with the extracted core once the core is drawn
   * - R2-2
     - A swing limit read as the level where the gain stage saturates lets a clipped end output pass with a margin of 0.
     - major
     - A swing limit is where the output leaves the gain stage's mid-range line (output against vs) by 0.1 C, and it is compared with end outputs extrapolated from that line. A clipped end then gives a negative margin (tested on a stand-in that clips).
     - span bench swing_margin_v at ss_cold
   * - R3-1
     - The mobility exponents were compared by their base values, but the kit adds length and width terms. The landed units had -1.22 (lvt 4/19) against -1.83 (standard 6/6), and range 0 bent 2.06 to 2.43 C against 0.8 C.
     - blocker
     - The design point computes effective ute and kt1 at each unit's size and pairs lvt 7/1 and 7/0.5 units with standard 7/1 units (-1.01 against -0.89). Vs comes down to about 0.68 V and the 0.5 um units hold the corner shift of Vs at 37 C within 1.3 mV.
     - make tables (design point with effective ute and kt1 for every candidate); linearity bench on the extracted core, 0.14 / 0.40 / 0.36 C at tt / ss_cold / ff_hot
   * - R3-2
     - A ladder temperature coefficient can bow range 0 by up to 0.25 C, which a model with a constant range gain cannot follow.
     - major
     - The lever was not needed, since the bend closed without it, so the ladder keeps equal long segments. The model's gain carries a linear TC fitted from the gain stage at two temperatures (about -14 ppm/C in range 0 and -51 ppm/C in range 1).
     - model bench at every corner (model_agreement), range 0 fitted at 0 and 70 C and compared over 0 to 70 C
   * - R3-3
     - With Vs near 0.68 V both nominal lines crossed low, and range 0 read 0.22 V at 70 C, below the 0.25 V floor at ss_cold.
     - major
     - The crossing point moved to 39 C and the string was re-centred on Vs at 39 C, so the four end outputs sit 0.087 V or more inside the swing at ss_cold. The op-amp keeps its nfet_01v8_lvt pair, whose tail keeps 0.07 V or more at 0.63 V of input at every crossing.
     - span bench on the extracted core (swing 0.087 V at ss_cold, spans 0.870 V or more); amp_dc at the crossings
   * - R3-4
     - The start-up fault edited only the schematic, which the extracted core does not see, and the off-state case set .ic on inner nets whose extracted names differ.
     - major
     - The fault cuts the leg in the layout script and the schematic alike and redraws the layout through its build key. The nets the benches set or probe (x, xf, vs, g, sd) are pins of the core, labelled in its top cell, and the startup bench stops when an .ic net is missing or its start state did not hold.
     - the startup_leg_open fault on the extracted core (startup_r1 at 300 us at every corner); a run with g renamed on a copy, which stopped the bench
   * - R3-5
     - A channel whose loops are closed inside leaves the loop bench nowhere to break them on the extracted core.
     - minor
     - An open channel subcircuit has x, xf and the op-amp output as pins, thermo_channel closes them, and the loop bench instantiates the open one.
     - loop bench on the extracted core at every corner (70.6 deg or more)
   * - L1
     - Range 1's start-up at ss_cold (0 C) and ff_hot (70 C) settled onto a clipped rail, so the row read 11.8 us at ff_hot with vout at 0.006 V.
     - major
     - Every range-1 start-up case runs with the die at 37 C at every corner.
     - startup bench, startup_r1 on the extracted core (62.0 to 80.8 us)
   * - L2
     - CI printed only the specification rows of the pending list, not the project's own rows (faults, skew run).
     - minor
     - .ci/run prints signoff/pending whole before the sign-off run.
     - .ci/run output
   * - L3
     - The follower loop had 58.1 degrees at ff_hot on the schematic, 3 degrees above the limit before the drawn core added its capacitance.
     - major
     - With the second design point (about 4.2 uA a branch instead of 3 uA) the loop had 66.2 degrees at ff_hot on the extracted channel, but 58.7 degrees at ff, 0 C with low capacitors on the schematic (R4-3). The capacitor at x grew from 60 um to 70 um square, which gives 71.1 degrees at ff_hot on the extracted channel, 73.8 to 74.8 degrees on the extracted core alone and 64.5 degrees at ff, 0 C with low capacitors.
     - loop bench (follower_pm_deg) and core_follower_pm of signoff/thermo_core.toml at every corner; core_loop at the crossings and at fast_cold_passives_low (make crossings)
   * - L4
     - The sign-off target stopped at the first failing configuration, and the channel's configuration sorts before the core's, so a failing channel hid the core's verdict.
     - minor
     - make signoff runs every configuration and fails at the end if any failed.
     - make check in .ci/run
   * - R4-1
     - The pending list still held the range-0 nonlinearity and the drawn core after both were met, so a later loss of linearity would read as open rather than failed.
     - medium
     - Both rows were removed.
     - signoff run signoff/thermo.toml, which fails a row that is met under a pending entry
   * - R4-2
     - The README's CI time (about 6 minutes) predates the extracted core, and the single-corner runs alone add up to about 65 CPU-minutes.
     - minor
     - The CI time was measured again on a clean clone and recorded in the README.
     - .ci/run on a clean clone
   * - R4-3
     - The follower loop's least margin lies at ff, 0 C with low capacitors, which neither the sign-off corners nor the crossings reached: 60.8 degrees on the extracted channel and 58.7 degrees on the schematic core.
     - medium
     - The capacitor at x grew to 70 um square (about 9.8 pF), for 64.5 degrees there, and that corner joined the crossings file.
     - core_loop at fast_cold_passives_low (make crossings)
   * - R4-4
     - The M5 cascode leaves saturation at ss_cold (0.13 V across it) and at ff, 1.62 V and 0 C (0.08 V).
     - minor
     - None. Vs moves by 27 to 61 uV between 1.62 and 1.98 V at those corners, so the cascode's loss of gain costs no row.
     - supply bench at every corner (supply_shift 0.04 C or less)
   * - R5-1
     - The iref node, MH and MR0 to MR3 form a loop with about 10 degrees of margin (3 degrees on the bare core). A 5 % step of iref at tt rang at vbn with a 78 % first overshoot, and no bench broke the loop.
     - serious
     - About 2 pF of nfet_01v8 gate on iref (MC0 to MC3), and MH's gate brought out as the core pin iref_gate, which the thermo_channel wrapper joins to iref. The datasheet allows 0 to 10 pF of source capacitance on iref.
     - loop bench at every corner with 0 and 10 pF on iref, row phase_margin_bias (at least 55 degrees) on the extracted core
   * - R5-2
     - The follower MIM lay over the mirror array with nwell, diff, poly, li1 and met1 edges under it, 489 capm.10 errors in the kit's older deck, a rule that the sign-off's DRC does not carry.
     - serious
     - The MIM sits beside the M1/M2 array over a region with nothing below met2. The stacks keep their uncontacted diffusion, since licon.12 is a guideline that DRC does not check (design notes). The capm.10 lines of the kit's older deck stand in for the missing rule, listed as a tool row in the pending list.
     - make capm_rule in make check (0 errors); drc, lvs and pex of signoff/thermo_core.toml
   * - R5-3
     - Every loop was measured at 37 C, so range 0 was never measured at 0 or 70 C, nor range 1 at 25 or 45 C.
     - minor
     - Range 0 at the corner's temperature, range 1 at 25 and 45 C, both at the trim code, the lower margin kept.
     - loop bench, phase_margin_r0 and phase_margin_r1 at every corner
   * - R5-4
     - The held off-state and late-iref start-up cases ran only in range 1 at 37 C.
     - minor
     - Both cases also run in range 0 at the corner's temperature, and the leg's gate is printed at 70 C.
     - startup bench, startup_r0 and startup_r1 at every corner; the start-up fault
   * - R5-5
     - trim_cover read each seed's code from a line through codes 0 and 31, so a compressed or clipped end would go unnoticed.
     - minor
     - Each seed's code is interpolated between the two adjacent codes either side of its target, and the bench stops when an end code that it uses reads outside 0.25 V to vdd - 0.27 V.
     - untrimmed bench, trim_cover and mismatch_sigma with 30 seeds at every corner; tests of the bench on stand-ins
   * - R5-6
     - Supply ripple reached vout amplified, +10 dB near 80 kHz in range 0 (0.25 C per mV), through the follower capacitor on vss and the op-amp's Miller capacitor.
     - serious
     - The follower capacitor returns to vdd. An op-amp with cascode compensation and an RC filter before its signal input met the row but made CI's DC sweeps too slow and was not landed, so the row stayed pending at 0.096 C/mV (three recorded attempts in the design notes). It was landed later as attempt 4 (R7-2).
     - ripple bench at every corner, row supply_ripple (at most 0.02 C/mV), range 0 at 0, 37 and 70 C and range 1 at 25, 37 and 45 C
   * - R6-1
     - The ripple bench read both ranges at 37 C only, while range 0 at 70 C reads about 25 % more at every corner (0.0155 against 0.0124 C/mV at ss_cold, schematic).
     - minor
     - The bench reads range 0 at 0, 37 and 70 C and range 1 at 25, 37 and 45 C and keeps the worst.
     - ripple bench at every corner; tests of its worst pick in both orders
   * - R7-1
     - Every DC point of the channel was a cold operating-point search that fell back to gmin stepping (131 a corner in span, 85 in trim, 44 in supply, 36 in linearity, about 2 s each on the review's machine), which blocked the ripple repair.
     - serious
     - The benches solve only the points their figures need (span's swing walk, trim codes through the drive gains, five supply points, 5 C linearity steps, shared start-up operating points, coarser model sweeps), and the op-amp's filter is drawn as three long units. Options that might cheapen one search were tried and none is adopted (design notes, operating-point searches).
     - the design notes' tables of operating points, fallbacks and seconds from CI logs; ``make bench_times`` printed by ``.ci/run``; stand-in tests that compare the span walk with the full grid
   * - R7-2
     - supply_ripple read 0.096 C per mV at every corner while attempt 3 met it.
     - serious
     - Attempt 3's op-amp is landed with its filter as three long units (attempt 4): 0.0129, 0.0168 and 0.0105 C/mV at tt, ss_cold and ff_hot, start-up inside 111 us, every loop at 62.7 degrees or more.
     - supply_ripple, startup_r0, startup_r1 and the phase-margin rows at every corner
   * - R7-3
     - The CI time on the pending list was one machine's figure, with no CPU time and no run named.
     - minor
     - ``.ci/run`` prints the wall time, its user and system time (``times``) and the seconds and fallbacks of every run folder, also when it fails. The README records them, and a pending row on time names its run.
     - the README's CI record
   * - R7-4
     - mismatch_sigma moved from 1.13 to 1.20 C to 0.87 to 0.96 C with the redraw, a new sample set of 30 seeds.
     - note
     - The datasheet gives the 30-seed sigma with its standard error of about 13 % and says that a redraw or a reordered netlist draws new seeds.
     - datasheet, untrimmed bench
   * - R8-1
     - ``make bench_times`` listed a planted fault's own run around the runs inside it and added both to the total (887 s of 10,939 s counted twice).
     - minor
     - A folder that holds runs below it is marked and left out of the total.
     - tests/test_bench_times.py, the nested-fault case
   * - R8-2
     - A failing ``.ci/run`` exited before it printed its times, so the runs that fail or time out left no record.
     - minor
     - The times are printed from an exit trap, which keeps the run's status.
     - ``.ci/run``
   * - R8-3
     - The README, the design notes and the pending list still described the withdrawn op-amp and the old CI time.
     - minor
     - Records brought up to the CI run of 63d7265.
     - README, design notes, pending list
   * - R8-4
     - The span walk assumes that the departure from the mid-range line grows away from the middle, and at ss_cold it does not (a bump of 0.023 C at -14 C in range 0, 0.0075 C at 22 C in range 1).
     - note
     - The bumps are a quarter of the 0.1 C threshold or less, and a full 2 C sweep gave every span figure equal to the walk's. The assumption is stated in the design notes.
     - a full-grid span sweep at ss_cold after any op-amp change; stand-in tests of the walk
   * - R8-5
     - The ripple bench at slow_passives_low reads 0.0175 C/mV, above every sign-off corner, and no record held it.
     - note
     - Recorded with the crossings. It is 12.6 % under the limit.
     - the crossings section of the design notes
   * - R8-6
     - Only range 1's output noise was reported, while the filter adds more noise in degrees to range 0.
     - note
     - The noise bench reads both ranges: 0.56 mV rms (0.043 C rms) in range 0 and 1.17 mV rms (0.026 C rms) in range 1 at tt.
     - ``signoff sim benches/blocks/channel.toml noise --corner tt``
   * - C1
     - An open iref switch leaves the bench's 2 uA nowhere to go: the pin rises to junction breakdown through an NMOS, or returns the current to vdd through a PMOS's well while the floating inner iref turns the helper on against the vbn clamp, so the sleep figure holds the whole 2 uA.
     - blocker
     - The inner iref net is clamped to vss with vbn, a PMOS holds the pin at vdd in sleep, and the sleep, energy and convert benches drive iref from a pfet_01v8 mirror output.
     - sleep_current (sleep bench)
   * - C2
     - Clamping vbn trips the op-amp's bias-loss pull-up, which drives vout to vdd and draws about 0.96 uA through the ladder and the selected tap.
     - blocker
     - The op-amp's sleep input cuts the weak stack, holds sense low, first at vdd and vout at vss.
     - sleep_current; startup_r0 and startup_r1, which now take the start from sleep as well
   * - C3
     - The pin pulls stay on in sleep, and d_cosim draws no supply current, so neither the pulls nor the logic's leakage and clock power would show.
     - blocker
     - The pull reference and trim4's pull-up are cut at vdd in sleep, the pull-down gate is held low, each decoder pin meets wake in its first gate, and the sleep and energy figures add the logic's Liberty leakage and switching energy, printed apart.
     - sleep_current and conv_energy; tests/test_logic_bench.py checks that every pin reaches only an and2 with wake in the gate netlist
   * - C4
     - The ramp's span did not cover the levels that conv_inl stepped through.
     - major
     - The input range is 0.25 to 1.35 V at every corner, and the ramp spans 0 to at least 0.75 V (input-referred 0 to 1.5 V) at every corner.
     - conv_inl; the ramp's block bench (span 1.32 V at ss_cold)
   * - C5
     - The CI time of the conversion benches was not computed, and an analog clock would have made every clock edge a time point.
     - major
     - The clock is a d_osc in the event domain, one whole-sensor conversion was timed at tt before the bench list was fixed (design notes), each conversion is its own job and starts in sleep at t = 0, and the converter's faults aim at conv_linearity and conv_logic.
     - the timing in the design notes and CI's printed time
   * - R9-1
     - The iref hold at vdd turned any offset between the chip mirror's own supply and vdd into current: about 15 nA per mV through a 1/0.5 PMOS at tt, 37 C, 29 nA at 2 mV.
     - major
     - The hold is a stack of four 0.42/20 PMOS units: 20 mV of offset drives 7.2 nA at tt (about 2.8 MOhm, sleep bench, iref_20mv_offset_na), printed and not judged.
     - sleep bench (vdd and iref currents printed apart)
   * - R9-2
     - conv_inl from single codes at 17 levels carries the counter's and the divider's rounding (up to about 1.7 LSB for an ideal converter), so it can hide a real bow of about 1 LSB.
     - major
     - The row keeps the specification's figure (the end-point line of its codes), and the bench also prints inl_analog_lsb, the same line through the unquantized codes of the measured crossing times.
     - conv_linearity (inl_analog_lsb); tests/test_conv_linearity_measure.py
   * - R9-3
     - A converter whose codes never change has a flat end-point line and read 0 LSB, and an unfinished conversion stopped the bench, so the open auto-zero switch could never fail conv_inl as a figure.
     - major
     - Codes whose end-point gain lies more than 20 % off the ideal are read against the ideal line, an unfinished conversion reads 2048 LSB, and missing crossings read as no span.
     - tests/test_conv_linearity_measure.py; the autozero_open fault
   * - R9-4
     - The energy bench read a conversion that stopped early (code 2047 in 0.65 ms) as met, and did not check its measures.
     - major
     - The run was made while the control logic was rebuilt under it. The bench now fails unless done rose and its code and duration lie in their expected windows, and each measure starts from -1 and is checked.
     - conv_energy
   * - R9-5
     - The energy rows judged the analog energy alone, while the logic's Liberty share is 32 nJ, most of it the clock.
     - major
     - The rows judge the sum, and the bench prints the analog and logic parts apart, as the sleep row does with the leakage.
     - conv_energy, conv_energy_stretch
   * - R9-6
     - The 8-clock blank was never exercised: the logic testbench passed with no blank at all.
     - minor
     - The testbench's comparator chatters for about 0.8 us after each ramp release, and fails 637 checks without the blank.
     - conv_logic_bench
   * - R9-7
     - An input at or below vss keeps cmp high through the blank, so the count ran to 4095 and the code clipped to 2047 instead of 0.
     - minor
     - cmp still high at the end of the blank is a crossing there, and the testbench has that case.
     - conv_logic_bench
   * - R9-8
     - The vlo_vhi_swapped patch had been made against an older RTL and applied only with fuzz.
     - minor
     - Remade against the landed RTL; it applies cleanly.
     - the fault run of conv_logic_bench
   * - R9-9
     - A start taken on the clock after done rose left done high for one clock, inside d_cosim's 480 ns delay, so the done pulse would be lost.
     - note
     - A start is taken from the second clock in idle, so done stays high two clocks at least. enable is a static pin and moves wake on any edge; no bench toggles it.
     - the spacing check of the logic testbench
   * - R9-10
     - No netlist joins the gate netlist of the control logic to the analog nets, so a wrong port order between them would pass every bench.
     - minor
     - Not fixed in this cut: every converter bench joins the RTL through d_cosim. A level with the gate netlist is named among the later work in the design notes.
     - none yet
   * - R9-11
     - The convert bench takes the code nearest the line through the end codes, where the function bench tries the neighbours by transient, and repeats the same trim in each of its four jobs.
     - note
     - The string's steps are uniform, so the line gives the nearest code within a small fraction of a step (0.03 C at most at tt). The jobs share no results, as every bench.
     - convert (trim_fraction and dc_error_c are printed)
   * - R10-1
     - At the kit's sf and fs corners the untrimmed reading lies beyond the trim range.
     - major
     - None, as the specification has no skewed corner. The datasheet says so.
     - none, no bench runs sf or fs
