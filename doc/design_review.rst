Design review
=============

The table below holds the findings of the design review of the comparator plan, one row each. Each row gives the failing case, its severity, the change made to the design and the test or run that is planned to cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 32 24

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
   * - R1
     - The pelgrom_area fault command read the extracted Monte Carlo of the current sign-off run, which a fault copy does not carry. The clean copy then failed as well, and every CI run would have ended in a sign-off failure.
     - blocks sign-off
     - The prediction check has two stages. The model stage (the fault's command) reads only the schematic Monte Carlo that ``make study`` writes before ``signoff run``, and the extraction stage reads the report after it (the comparator plan, section Own checks and the study).
     - Planned: a test that runs the model stage in a copy without the sign-off run folder, which must pass clean and fail with the pelgrom_area patch, and a ``signoff run`` that reports the fault caught.
   * - R2
     - On sky130A the NMOS pair never works alone at a Monte Carlo point once the PMOS pair is shortened for headroom. A 30% wider NMOS device then plants about 4.4 mV, which offset_spread catches only while sigma is above 1.53 mV, and a design that meets the stretch sigma hides the fault.
     - blocks sign-off
     - wide_input widens a device of the pair that works alone at a Monte Carlo point (the PMOS pair at 0.4 V on sky130A, the NMOS pair at 0.8 V on ihp-sg13g2). ``dibso size`` prints the planted offset and its margin against the spread row (the comparator plan, section Faults).
     - wide_input is a fault of the ihp-sg13g2 sign-off, planted in the sizing as six fingers of M1N against four of M2N, so in the netlists and the layout, and ``signoff run`` reports it caught after extraction at 0.8 V (-14.63 mV against -9 mV at tt, in the sign-off on commit f607a55). Planned: the same on sky130A.
   * - R3
     - Offset and hysteresis over mismatch were judged only at tt. A sizing with 2.83 mV sigma at tt reaches 3.12 mV at 125 C, and at -40 C the hysteresis (about 12.8 mV nominal) has samples below 10 mV, with no pending key for either miss.
     - wrong result
     - Monte Carlo rows at ss_cold and ff_hot are part of the locked limits, with all three common-mode points from one run. The sizer holds V_H plus and minus 2.5 sigma(V_H) inside the hysteresis window at those corners, and ``dibso verify`` exits non-zero on a miss not listed under dibso:verify (the comparator plan, section Rows).
     - The ``_extremes`` rows run in each ``signoff run``. They caught the first-cut ihp-sg13g2 latch's loss of hysteresis at ff_hot, which R12 to R14 mend. On ihp-sg13g2 they now run on the extracted comparator and are met (offset sigma at most 1.53 mV, sample hysteresis 13.8 mV at least, datasheet of the comparator on ihp-sg13g2), and on sky130A they run on the schematic. Planned: the same after the sky130A comparator is drawn, and a recorded run of ``dibso verify --corners all --mc 40`` before each release.
   * - R4
     - The headroom rule held only the tails in saturation. On ihp-sg13g2 at ss_cold and 0.8 V the NMOS pair works alone, and a mirror diode at gm/ID 10 leaves it 0.02 V of drain-source voltage, which an area-minimising search would choose.
     - wrong result
     - Each device in the signal path must stay in saturation at all corners, at both ends of the common-mode range, over the trip sweep and in both latched states. A sizing that breaks this is refused with the device, corner and condition named (the comparator plan, section Headroom).
     - A hand-model test with VSG(M3) = 0.64 V at ihp-sg13g2 ss_cold, 0.8 V is refused with M1N named. Planned: the same through the sizer once it exists.
   * - R5
     - The hysteresis equation left out the drain imbalance of the latched state. The decision nodes sit 0.3 V to 0.6 V apart, and through the output conductance of the feeds (gm/gds of 100 to 200, tens at L = 0.15 um) each trip moves inwards by several millivolts, enough to take the -40 C hysteresis below 10 mV and the prediction outside its band.
     - blocks sign-off
     - The model carries the drain terms (gds of the feeds, channel-length modulation of M11 and M12) from the characterisation tables, and the sizer keeps their sum under 10% of V_trip by its choice of lengths or by cascoding the feeds. The hysteresis is centred for equal ratio margins over temperature, about 13.2 mV cold and 22.6 mV hot (the comparator plan, section Hysteresis).
     - The feed term stays, and R14 replaces the bound of 10% on the channel-length modulation of M11 and M12, which the effective ratio now carries. The hand hysteresis lies within 10% of the schematic trip bench on ihp-sg13g2 and within 19% of its ramp form on sky130A (run Hand model against the schematic trip bench). The hysteresis rows at ss_cold run in each ``signoff run``. After extraction of the whole ihp-sg13g2 comparator the hand hysteresis lies 3% to 8% under the trip bench at tt and ss_cold, 0.4 V and 0.8 V (run Hand model and budgets against the extracted ihp-sg13g2 comparator).
   * - R6
     - The CI estimate counted 120 fault runs where signoff makes several hundred, and costed each run as its model load alone. With the three Monte Carlo common-mode points as separate runs, sky130A alone needed about an hour on two cores.
     - blocks sign-off
     - The trip and delay benches sweep the common mode inside one run (alterparam keeps the mismatch sample) and print one figure per Monte Carlo point. The study Monte Carlo runs once, and the CI budget counts runs (the comparator plan, section CI).
     - ``bash .ci/run`` timed under ``taskset -c 0,1`` with an empty HOME and recorded in runs/ by each change to CI, which must end within 60 minutes. With the whole ihp-sg13g2 comparator extracted and both spec faults built from the layout, the run on commit 65f6572 took 47 min 36 s (run CI run with the whole ihp-sg13g2 comparator), with the Monte Carlo of three corners on the extracted ihp-sg13g2 netlist and on the sky130A schematic. The study Monte Carlo is not in it yet.
   * - R7
     - A 1 uA reference spreads by 3.4 (xhigh_po) to 4.2 (rhigh) from ss_cold to ff_hot. Tails that meet the delay limit at ss_cold (about 1.6 uA into 40 fF) reach 20 uA at ff_hot with the NMOS branch counted twice, and with the self-biased buffer growing tenfold from ss_cold to tt the supply limit is exceeded.
     - blocks sign-off
     - The reference runs at 0.25 uA to 0.5 uA and is mirrored up, and its resistor is chosen by temperature coefficient. The supply current is budgeted branch by branch at ff_hot, the delay at ss_cold with the buffer included, and the buffer current is solved at each corner (the comparator plan, section Budgets).
     - On ihp-sg13g2 both rows run on the extracted comparator. The supply row is met (21.60 uA at ff_hot), and the delay row is missed (203.1 ns at ss_cold), lost to the wiring of the decision and buffer nodes (run Delay against the wiring capacitance on ihp-sg13g2). The per-branch supply estimate lies 24.5% and 26.9% under the extracted supply bench at ff_hot, and the delay budget 82% to 84% under the delay bench at ss_cold (run Hand model and budgets against the extracted ihp-sg13g2 comparator). On sky130A both rows run on the schematic, where the supply row is met (22.88 uA at ff_hot) and the delay row is missed (156.9 ns at ss_cold, Delay on sky130A).
   * - R8
     - sky130A applies its mismatch geometry factors per instance. A 16 um device written with nf draws once with a factor of 1.04, while the extracted layout has 16 fingers at 1.35 each, so the extracted sigma is up to 30% above the schematic one, and one A_VT fitted over all sizes misstates the input and latch devices by 10% to 40%.
     - wrong result
     - Each drawn finger is its own instance at its drawn width on both kits. Mismatch is characterised at the finger sizes the sizer may use, and the sizer takes the fitted value at the size it picks (the comparator plan, sections Netlists and layout, and Characterisation).
     - The char fit residual is tabulated at every finger size (0.13 or 0.15 um to 4 um, widths 1 to 4 um). It exceeds 5% at some sizes on both kits (up to 88% on nfet_01v8 at 1 x 0.15 um), which stands on the pending list, and the sizer is to read the value at each size. Planned: schematic and extracted sigma within 10% at sky130A 0.8 V.
   * - R9
     - Taking dbeta/beta from the strong-inversion current ratio reads (gm/ID) dVT as beta mismatch. sky130A, which has no beta term, then got an A_beta of about 1.2 %um, and adding the two sigmas linearly made the latch share 27% to 50% too large.
     - wrong result
     - dVT and dbeta/beta are solved together for each sample from a weak-inversion and a strong-inversion bias point, and the two terms are combined in quadrature (the comparator plan, sections Characterisation and Offset).
     - A synthetic sample set with VT mismatch only returns A_beta near zero, and the converse (the characterisation tests). The sky130A A_beta stays below 0.3 % um from L = 0.25 um up, against 0.7 % um and more on ihp-sg13g2. At L = 0.15 um the solve still reads up to 0.62 % um on sky130A, which stands on the pending list.
   * - R10
     - A structure check that groups gates by their poly net compares the OP group (M10, M12) with the ON group (M13, M11). A latch drawn as dummy, M10, M13, M11, M12, dummy then passes as a common centroid, although the two devices of each trip's mirror sit three pitches apart.
     - wrong result
     - The layout-structure check extracts the devices with KLayout's netlist extraction, maps each finger to its schematic name through its gate, source and drain nets, and checks each named pair, M10 with M12 and M13 with M11 included (the comparator plan, section Own checks and the study).
     - On ihp-sg13g2 and on sky130A: a test case latch in that order fails the structure check with M10/M12 three pitches apart, and the built cmp_latch passes (the structure tests, and ``make check-structure`` in CI for each kit).
   * - R11
     - The half-area Monte Carlo ratio was held to a band meant for one sigma. Two independent 40-sample sigmas give a ratio that scatters by about 16%, so an exact model misses the 25% band about one time in eight at each point.
     - wrong result
     - The half-area sizing keeps each instance in the same order and scales W and L of matched devices by 1/sqrt(2). The same seeds then give paired draws, and the ratio is held within 10% (the comparator plan, section Sizing).
     - Planned: the study repeated with seeds 0 and 1, whose Monte Carlo ratios must agree within 5%.
   * - R12
     - The revision's effective ratio took the diode of the high node against the cross device of the low node, with a rule of 2 U_T above the cross device's saturation voltage. At ff_hot with 8.7 uA the nodes are 41 mV apart at the fold and the off-side devices carry 0.48 and 0.65 of I10, so that recipe gives 1.20 where the first-cut ihp-sg13g2 stage flips at 1.016, and the density it offered as a cure gives only 1.06 to 1.07.
     - wrong result
     - The hand model solves r_eff as (I12 + I13) / (I10 + I11) at the fold of the two-node equations with all four devices, from output curves of the finger size in VGS and VDS down to 2 U_T (Decision stage, section Effective ratio). The first-cut stage is predicted at r_eff 1.02 and 1.8 mV of hysteresis at ff_hot, where it simulated 1.8 mV.
     - The latch-alone bench on the extracted cmp_latch at five corners and 2, 4 and 8 uA on both kits, held by ``make check-latch`` in CI within 10% of r_eff - 1 (largest difference 6.5% on ihp-sg13g2 and 5.7% on sky130A). The model's r_eff against a DC sweep of four stages on ihp-sg13g2 within 0.006 at every corner, and a test that holds the first-cut stage below 10 mV at ff_hot (run Latch-alone bench against the model).
   * - R13
     - A level shift on the cross drains was shown only as an ideal source. A series resistor carries only the low side's diode current at the fold, about 0.5% of I10, so 46 kohm and 100 kohm give 1.046 and 1.055 at ff_hot against 1.237 for an ideal 0.2 V, and a shift also raises the ss_cold ratio from 1.24 to 1.45.
     - blocks sign-off
     - No shift was drawn. Three responses were compared by the model and the latch-alone bench on ihp-sg13g2: a larger ratio (4 against 6 fingers of 1 x 2 um, r_eff - 1 from 0.07 at ff_hot to 0.36 at ss_cold), the same ratio at four times the density (4 against 6 fingers of 0.5 x 4 um, 0.13 to 0.40) and a PMOS stage (0.38 to 0.47). The denser NMOS stage was drawn with input devices of the same area at four times W/L, which keeps the existing topology, and the PMOS stage was left because it would flip the mirror and the buffer (Decision stage, section Responses compared).
     - The hysteresis rows in ``signoff run`` on the schematic with the extracted central cells: 14.6 to 25.0 mV nominal and 13.8 to 24.4 mV over every sample on ihp-sg13g2, 17.0 to 23.5 mV and 15.6 to 25.5 mV on sky130A. The hand V_H plus and minus 2.5 sigma(V_H) inside the window at every corner and common mode on both kits (run Hand model against the schematic trip bench).
   * - R14
     - r was taken as the width ratio. At L = 2 um in weak inversion a 2.5 um finger carries 1.10 times the current per micron of a 2.0 um finger at ss_cold, so 4 x 2.5 against 4 x 2.0 um flips at 1.24 and 5 x 2.0 against 4 x 2.0 um at 1.14, and the drain terms alone move V_trip by about 40% at L = 2 um, so R5's bound of 10% cannot be met.
     - wrong result
     - The decision devices and the mirrors set their ratios by finger count at one finger width, which cell_devices enforces for every matched group of the drawn cells, and the output curves are taken at that finger size. r_eff carries the drain terms, and the bound of 10% and its target in the specification are gone. The latch is drawn as a spread row over its reverse, since both kits' counts put odd finger numbers of two devices in each row.
     - The hand hysteresis within 10% of the schematic trip bench on ihp-sg13g2 and within 19% of its ramp form on sky130A at tt, ss_cold and ff_hot, 0.4 V and 0.8 V (run Hand model against the schematic trip bench). The cell tests refuse a latch group with two finger widths, the first-cut latch among them.
   * - R15
     - A resistor whose temperature coefficient cancels the PTAT slope was to bring the sky130A reference spread to 1.5. The spread is the sheet corners times T_hot / T_cold over R(125 C) / R(-40 C), and the kit's poly resistors (+890, +510 and -2470 ppm/K) give 1.94 at best, where 1.5 needs about +3000 ppm/K.
     - blocks sign-off
     - The resistor is gone. The reference is the resistorless self-cascode reference, which spreads 1.24 from ss_cold to ff_hot on sky130A, and the delay is budgeted with that spread. Of the routes it leaves, less capacitance on the decision nodes gained most in simulation and in the budget, which puts the slowest edge at 0.4 V and ss_cold at 84 ns for a stage of 6 and 8 fingers of 0.42 x 2 um and at 154 ns for the committed stage of 1 x 2 um, against 433 ns for the earlier sizing with 1 x 4 um fingers (run Delay and supply budgets against the sky130A benches). The decision stage was therefore shortened from 1 x 4 um to 1 x 2 um fingers, the narrowest that keeps the hysteresis rows, with the PMOS tail widened to 20 fingers and the buffer gain stage MB6 doubled (Delay on sky130A).
     - The delay row at every corner and common mode in each ``signoff run`` on sky130A, on the schematic: the slowest edge is 156.9 ns at ss_cold against 338 ns before, still open on the pending list, with the supply at 22.88 uA and the offset and hysteresis rows met. The routes compared are in the run Delay routes on the sky130A schematic with the self-cascode bias.
   * - R16
     - The trial at a spread of 1.9 reached 112 ns at 22.4 uA, about 100 ns to 104 ns at 25 uA. The self-biased buffer's roughly 40 ns at ss_cold does not follow the reference, so even a spread of 1.5 leaves about 91 ns before extraction.
     - blocks sign-off
     - The delay budget at ss_cold counts the buffer apart from the decision nodes, and the buffer is sized for its share. On sky130A the falling edge of OUT waits on Z, which MB6 charges at the buffer's self-biased current, so MB6 has two fingers. A larger amplifier current costs more at ff_hot than it gains at ss_cold and was not taken.
     - The bring-up prints the crossing of OP and ON in the step transient, and the budget gives the buffer per edge. For the committed sky130A sizing at ss_cold the part after the crossing reads 41.0 ns and 41.0 ns in the budget against 36.8 ns and 36.6 ns on the bench at 0.4 V and 0.6 V, and the crossing 113.7 ns and 113.3 ns against 92.4 ns and 96.1 ns. At 0.8 V, where the model takes the PMOS pair as off, both parts read 37% to 93% long (run Delay and supply budgets against the sky130A benches). Planned: the same after extraction.
   * - R17
     - The CI budget was set by a rule of thumb. A sign-off run costs 5.1 s on ihp-sg13g2 and 6.3 s on sky130A on two cores, so 270 runs a kit take 23 and 28 minutes, and with the study, the sky130A faults and the extracted sky130A comparator the CI would come to about 71 minutes, still about 62 with the tests at zero.
     - blocks sign-off
     - The CI budget is kept as runs per stage times measured seconds per run, with a target of 50 minutes. The trip search is narrowed, the study runs at three common-mode points, and the tests load each kit's models once.
     - Every CI run is timed on two cores with an empty HOME and recorded with the time of each stage (run CI with the self-cascode bias). Planned: the narrowed trip search and the study with their costs.
   * - R18
     - With 30 fF of wiring on each decision node and no bound on the buffer, the extracted delay at ss_cold stays near 120 ns: 70.5 ns of devices, 21.6 ns for the decision nodes and 67 ns for the buffer wiring as drawn. The flatter reference does not speed the self-biased buffer up.
     - blocks sign-off
     - Every delay coefficient is taken per net (0.72 ns/fF for a decision node and 1.17 ns/fF for a buffer node at ss_cold). The wiring of Y, Z and VB together stays under 20 fF, and the sizing keeps t_dev / g + 0.72 C_dec / g + 1.17 C_buf under 85 ns, with g the gain in ss_cold current over the first cut.
     - The delay row after extraction at every corner in each ``signoff run`` on ihp-sg13g2 (still open on the pending list). Planned: the per-net wiring sums of the extracted top cell in a run record, with the compact floorplan and buffer.
   * - R19
     - The tail target of 1.6 on ihp-sg13g2 was missed by the trial reference itself. It spread 1.61, and the NMOS tail spread 1.135 times its reference because TN rose from 283 mV to 453 mV over the corners, more at 0.8 V, where that tail alone sets the slowest edge and no supply bench read.
     - wrong result
     - The NMOS tail is cascoded by MTC on VCN, and MN3 by MC3 on the same gate, so the tail and its mirror diode see the same drain voltage. The reference spread is held to 1.6 on ihp-sg13g2 and 1.4 on sky130A, each tail to 1.75 and 1.5 where its pair works, the supply bench reads 0.4, 0.6 and 0.8 V, and the tails are budgeted at 0.8 V (Bias reference).
     - The table of the reference and both tails at five corners and three common-mode points on both kits (run Reference and tail currents of the self-cascode bias): the reference spreads 1.004 and 1.239, the NMOS tail 1.06 to 1.11 on ihp-sg13g2 and 1.26 at 0.8 V on sky130A, the PMOS tail at most 1.06 and 1.28. The supply row reads 0.4, 0.6 and 0.8 V in each ``signoff run``.
   * - R20
     - The plan gave sky130A no route to 100 ns. The best simulated route reached 286 ns at ss_cold at 22.5 uA, and a tail spread of 1.4 gives at most 1.39 times the ss_cold current, which leaves about 206 ns before any wiring, because the delay there is set by the device capacitance of the decision nodes.
     - blocks sign-off
     - A sky130A route that cuts the decision-node capacitance by about three: shorter or narrower latch fingers with output curves and mismatch tables at that size first, fewer fingers at the same ratio with a placement that passes the centroid rule, a PMOS pair with less drain area and the hysteresis recentred, with the budget held against the schematic bench before layout.
     - The sky130A delay row runs in each ``signoff run`` at every corner on the schematic, where the decision stage of 1 x 2 um fingers halves its capacitance and the slowest edge falls from 338 ns to 156.9 ns. Narrower fingers of 0.42 um reached 92 ns to 102 ns but let the sample hysteresis leave its window, so the row stays open on the pending list (run Delay routes on the sky130A schematic with the self-cascode bias). Planned: the row after extraction.
   * - R21
     - The start-up requirement stopped at a 100 us ramp without mismatch, while the startup row ramps over 1 ms. The zero state of a self-cascode reference can attract (a trial with the first-cut start-up read 0.6 nA at 20 us and none at 300 us at sky130A ss_cold), slow ramps are the harder case, and mismatch moves the unstable middle point.
     - wrong result
     - MS2 senses the reference through NG and hands over on that current, well above the middle point, and MS3 injects into NG until it does. The pull-up MS1 takes its gate from VCN, which the diode MCB holds low in the zero state, because on VBN it floated up and held the start-up off at three sky130A corners. The startup row reads the reference itself 10 us after ramps of 1 us, 100 us and 1 ms and after a dip to 0.5 V and back (Bias reference, section Start-up).
     - The startup row in each ``signoff run`` at every corner on both kits (on the schematic of sky130A), the dead_start fault that removes the start-up branch, and the start-up record at ss_cold and ff_hot with 10% low supply and over 40 mismatch samples at ss_cold at nominal and 10% low supply (run Start-up of the self-cascode reference). Two samples of each ihp-sg13g2 mismatch set stopped on a time step too small and are not measured.

Status
------

The repository holds the whole comparator on ihp-sg13g2, drawn and routed, which CI signs off for DRC, LVS, extraction and LEF and runs through every row of the specification after extraction, and the matched cells (cmp_pair_n, cmp_pair_p, cmp_latch and cmp_mirror) on sky130A, signed off in the same way, with the benches run there on the schematic of the comparator. It also holds the layout-structure check with its two layout faults, the faults of the specification rows (wide_input and doubled_latch on ihp-sg13g2, dead_start on both kits), the device characterisation with its Pelgrom fit and output curves, the hand model of the signal path with the decision stage solved at its fold, the self-cascode bias reference with its hand model, the bias, supply, delay and area budgets, the sizer `dibso size`, and the latch-alone bench with its check. The rows that still say Planned do not exist yet.
