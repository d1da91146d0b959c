Design review findings
======================

These tables list findings 1 to 20 and 26 to 30 of *Design review of the plan*, the fix that *zitrim architecture* took for each, and the test or run that holds the fix in place. The library is at its skeleton, so a row whose test does not exist yet names the step that will carry it. The figures of the findings tables are the design review's, and those of the table of cases come from our own runs, each naming its run.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss and -40 C a kit inv_1 edge takes 16 to 19 us and the dfrbp_1 takes 126 us from CLK to Q, so a 32.768 kHz timer cannot work, and nothing checked the block's slack.
     - high
     - The slow corner is ss at 25 C, and a cold corner comes later with its own clock rate. Our own check holds setup, hold and pulse-width slack at both corners.
     - Not built yet: the slack check of the block at both corners, and the ngspice run of the clock tree with one counter bit over 12 periods at ss.
   * - 2
     - The sigma/mean of the current moves by up to 6% between seeds at 2000 samples, more than the 5% tolerance, so a perfect model fails the fit acceptance about 60% of the time.
     - high
     - Spread is the sigma of ln(I). Every split shares its seeds, each point prints its standard error, and the sample count keeps 5% above three standard errors.
     - ``make fit-seeds`` (outside CI) reruns every acceptance split of ``zitrim fit`` with seed bases 1, 2 and 3 against the committed models and writes doc/fit_seeds.md, and doc/fit.md prints the standard error beside every point. In the run of doc/fit_seeds.md every device and corner kept 8 of 8 scored points at each base, but the normalised spread varied by a relative standard deviation of 0.8 to 1.9% on the series splits and 1.9 to 3.0% on the parallel ones, above the 1.7% of this finding. The printed standard errors of those points are 1.0 to 1.5%. In the nmos runs at tt the samples show no correlation between neighbouring seeds or between bases, so we take the excess to be chance, since every point of a base shares one reference run. The same run gives the absolute sigma of ln(I) of every split. As sampled it moved by a relative standard deviation of up to 3.0% between bases, and taken seed-free from the regression on each sample's draws by at most 0.4%.
   * - 3
     - The paper's series splits have equal widths and the two P paths of nand2 are equal, so a swapped stack ratio and a balance against the worst P path both go unseen.
     - medium
     - A path is one conducting chain. A nominal ngspice test compares a stack at the sized and the swapped ratio, and a hand solution of Equation 3 checks a network whose P paths differ.
     - A nominal ngspice test of a two-device stack at the sized and the swapped ratio (tests/test_sizing_spice.py), and a hand solution of Equation 3 on the network of tests/cases/sizing/paths_differ.toml, whose three P paths differ (tests/test_balance.py). The faults check of signoff/zitrim.toml runs each on a clean and a patched copy in every CI run.
   * - 4
     - A nand2 balanced at tt alone reads 1.31 at the slow corner, outside 0.8 to 1.25, because the tt to ss current factor depends on W and L.
     - medium
     - Equation 3 is solved at both corners, the width centres the log ratio between them, and the sizing report prints the ratio at each corner.
     - The sizing test of zt_nand2_1 in tests/test_sizing_spice.py, which holds its predicted ratio to 10% of a nominal ngspice run of every arc at both corners, and doc/sizing.md, which prints the predicted ratio of every cell at each corner. Not built yet: the locked ratio rows of zt_nand2_1, which wait for its layout.
   * - 5
     - Datasheets were written before the sign-off report they quote exists on a fresh clone, and the spread study had no line in the CI budget.
     - medium
     - Datasheets are a step after sign-off that fails without this run's report. The spread study is its own target outside CI.
     - The minutes of each CI stage, which ``make test`` prints in every CI run. Not built yet: the datasheet test that removes report.json and expects a failure.
   * - 6
     - The build wrote the committed views in place, so a rebuilt row compared a file with itself and failed, and leaving the rows out would let a stale view pass.
     - high
     - Every step writes under build/, ``make views`` copies the committed files, and one rebuilt row pairs each committed view with its build/ copy.
     - The rebuilt check of signoff/zitrim.toml, which pairs each committed view (cells/template.toml, cdl/, doc/sizing.md, doc/folding.md, lef/, lib/, verilog/, models/ and doc/fit.md) with its build/ copy, in every CI run.
   * - 7
     - DONT_USE on the kit equivalents did not make Yosys use all our cells (no inv_2 in a stand-in mapping), and the mapping used nine kit cells that had no 0.30 V Liberty.
     - high
     - The RTL instantiates the cells that the mapper would not choose, the flow fails after synthesis when one of our cells is missing, and kit cells come from a named list characterised at 0.30 V.
     - Not built yet: the cell check after synthesis and the routed check of the block.
   * - 8
     - The folding estimate followed the paper's variable cell height on our fixed 3.78 um row, picked a P height of 0.63 um, and grew zt_nor2_1, zt_aoi21_1 and zt_oai21_1 past their kit neighbours.
     - high
     - The estimate counts columns at the fixed row height, ties go to the larger height, and each folded width is checked against the kit neighbour right after folding.
     - The balanced width set at the row maxima in tests/cases/folding/, which folds at the largest heights in the fold tests, and the fold step's check of each cell against its kit neighbour, where a cell as wide as its neighbour passes and one a site wider fails. A test of the picker on unequal estimates in both orders, and a test that the reduced search on the width sets of up to ten pairs takes the least estimate of the whole 10 nm grid, worked out without the picker, catch a picker that takes the greatest estimate. The area comparison of the two searches does not, as both share the picker. All run in every CI run. Not built yet: the area goals of every cell.
   * - 9
     - The candidate heights dropped values below PMIN without adding PMIN, and 129 of 3000 random width sets then had a lower exhaustive estimate.
     - medium
     - PMIN, NMIN and the largest heights are candidates too.
     - The candidate check in tests/test_folding_cases.py, which compares the reduced P and N candidates of every width set in tests/cases/folding/ with every grid height at which some width's fold count changes, plus both bounds. It catches any dropped or wrong candidate, PMIN and NMIN among them. In every CI run the faults check of signoff/zitrim.toml drops the largest height from a copy and expects this check to fail. The area comparison of the reduced and the exhaustive search catches only a lost largest height, since on the fixed row the least estimate always falls at the largest heights, and so no longer fails on the set with the pair p 0.25 um and n 1.11 um when PMIN is left out.
   * - 10
     - One pull-down and pull-up network per cell can only build an inverting function, so zt_clkbuf_2, zt_mux2_1 and zt_xor2_1 could not be described.
     - medium
     - Every multi-stage cell lists its stages, each stage is sized against its internal load, and the report prints the ratio of the whole arc at both corners.
     - The stages of zt_clkbuf_2, zt_mux2_1, zt_xor2_1 and zt_dfrbp_1 in cells/, which the cell description tests expand and check against each function, and the sizing test that holds the predicted whole-arc ratio of zt_clkbuf_2 to 10% of a nominal ngspice run of its CDL at both corners (tests/test_sizing_spice.py).
   * - 11
     - At ss a restart gate after a 16-bit carry left -0.4 us of slack at 32.768 kHz, and a restart on the combinational match -6.3 us, before wire load and mismatch margin.
     - high
     - The carry is computed a cycle ahead in 4-bit groups, the compare is registered in two steps, a restart comes from the registered wake, and the slack check derates cell delays.
     - Not built yet: the slack check at ss with the derate and the ngspice run of the critical path. Case 2 below shows that four levels still do not fit.
   * - 12
     - A normalised spread is a ratio of two sigmas, so 5% at three standard errors needs 3600 samples a split, which costs 50 to 74 CPU minutes against a 5 minute stage.
     - high
     - The sample count is 3600 unless a measured correlation justifies fewer, and the fit stage has 10 minutes.
     - The minutes of the fit stage, which ``make test`` prints as ``stage fit`` in every CI run, and the three-seed rerun of row 2. The acceptance splits take 3600 samples each. The sweep and the fit splits take 600 and 800, which doc/fit.md states, to keep the stage within its 10 minutes with the stack splits at L = 0.2 and 0.5 um. Their figures are taken seed-free from the regression of ln(I) on each sample's draws, whose unexplained part was below 1.8% of the variance in the run of doc/fit.md, so the fewer samples cost them little precision.
   * - 13
     - A flip-flop constraint bisection takes 12 to 14 runs, 7 by 7 constraint tables took up to 39 minutes, and a relative stop never ends for a hold near zero.
     - medium
     - Constraint tables are 3 by 3, each bisection stays in one ngspice process and stops at 5% or at 10 ns at tt and 100 ns at ss, and the kit's 0.30 V Liberty is rebuilt outside CI.
     - Not built yet: the bisection test with a constraint at zero in the characterise step, and its minutes in CI. Case 4 below changes what counts as a capture.
   * - 14
     - At 100 samples the spread has a standard error near 7.5%, so differences against the kit below about 21% cannot be told apart, and picking the arc by sampled spread favours a high estimate.
     - medium
     - 400 samples in one ngspice process, the arc picked by nominal delay, and the standard error printed beside every spread.
     - ``make spread`` (outside CI) runs 400 samples of every netlist in one ngspice process and writes doc/spread.md, which prints the standard error beside every spread. Each of our arcs runs in its slowest side state by nominal delay at tt, which tests/test_spread.py checks with unequal delays in both orders. The Liberty has no table of most cells yet, so the nominal delay comes from a run of the same bench without mismatch.
   * - 15
     - The CI budget left one minute of margin against stages that each overran.
     - medium
     - The budget was recomputed with the fit at 10 minutes, our cells only in characterisation, and the spread study and kit Liberty out of CI, which leaves 7 minutes.
     - The minutes of each CI stage, which ``make test`` prints in every CI run. Characterisation runs inside the library stage. The block stage is not built yet, so the budget is not yet measured whole.

Findings on spread and margins
------------------------------

These are the findings of *Design review of the plan*, section "Review of the changes after the first cell".

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - With setup derated, two levels at a factor of 1.6 need 33.2 us against a 30.5 us period, and at 2.48 a direct flip-flop to flip-flop path needs 36.8 us.
     - high
     - zt_dfrbp_1 is sized for a sigma of ln(delay) of at most 0.15 on CLK to Q and setup at ss, the depth follows the derated budget, and a miss fails the slack check and is listed.
     - Not built yet: the sizing of zt_dfrbp_1 against 0.15 at ss, its setup Monte Carlo and the block's slack check. doc/spread.md gives only the CLK to Q spread of zt_dfrbp_1 at tt, beside the kit's.
   * - 17
     - The sigma of ln(I) of the switching network alone ranks zt_inv_1 against the kit wrongly on both edges.
     - medium
     - Each edge's spread is predicted from both networks and the input ramp, calibrated on delay Monte Carlo, and the chosen size is confirmed on the ratio bench.
     - zitrim/prediction.py and its tests in tests/test_prediction.py. ``make spread`` fits the prediction on Monte Carlo of the calibrating sizes and the kit neighbours and confirms every trimmed candidate with 100 samples, and doc/sizing.md prints the prediction beside the Monte Carlo for every edge of the kept sizes.
   * - 18
     - One sigma per cell is wrong on one edge by a factor of 1.9 for zt_inv_1, and a factor on a setup or hold near zero gives no margin.
     - medium
     - A sigma per arc and edge, applied with rise and fall derates or ocv_sigma tables, and constraint margins from a Monte Carlo of each constraint.
     - doc/spread.md gives the sigma of ln(delay) of every arc and edge at tt. Not built yet: the figures at ss for the block's cells, the derates that use them, and the Monte Carlo of the flip-flop constraints.
   * - 19
     - A quadrature sum of stage sigmas is optimistic, since adjacent stages are correlated through their slews.
     - medium
     - The path derate is checked against a Monte Carlo of the extracted critical path and clock branches at ss.
     - Not built yet: the block and its Monte Carlo of the critical path.
   * - 20
     - CI rebuilds the cells but not the spread study, so a halved N gate would still be timed with the old factor.
     - medium
     - Each spread figure is stored with a hash of the netlist it was measured on, and a check fails when a rebuilt netlist no longer matches.
     - studies/spread.toml keeps the hash of every netlist that a figure came from. Reading it fails when a committed CDL, an extracted netlist or the kit's CDL has changed since (tests/test_spread_study.py), and the library tests read it against the netlists that CI has just built. Not built yet: the block's slack check, which is to read it the same way.

Findings on the trim and the spread filter
------------------------------------------

These are the findings of *Design review of the plan*, section "Review of the side-state trim and the spread filter".

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - A trim after the footprint and spread filters undoes both, as zt_oai21_1 gains a column and zt_nand2_1 the mirror case.
     - high
     - The trim runs on a shortlist of up to five candidates, each checked again for its folded width and its spread, and the best that still passes is kept.
     - tests/test_trim.py folds a trimmed candidate one column wider and expects the next to be kept, and tests/test_spread_choice.py does the same for a trimmed candidate whose predicted spread rises past the filter, in both orders. doc/sizing.md lists every trimmed candidate with its width, whether it fits and whether its spread still holds.
   * - 27
     - Centred on the CDL, zt_xor2_1's range of 1.55 leaves 0.4% at each end, less than the extraction moves a ratio.
     - medium
     - The trim centres inside a guard band of 0.82 to 1.22 and resizes the devices of one arc where the range is wider, and sign-off's ratio rows on the extracted netlist confirm.
     - The band tests of tests/test_trim.py, and the ratio rows of ``signoff run`` on zt_inv_1, the one drawn cell. The other cells wait for their layouts.
   * - 28
     - One calibration factor per kind of edge from the switching devices alone errs by -19% to +46% on the inverters, where the filter must separate edges within about 13% of the kit.
     - medium
     - The prediction is fitted on both networks and the input ramp with the kit neighbours among the calibrating sizes, the filter keeps sizes predicted at least 10% below the kit, and Monte Carlo decides the shortlist.
     - doc/spread.md gives the fit and the prediction against the Monte Carlo of every calibrating edge, and doc/sizing.md the prediction against the confirming Monte Carlo of every edge of the kept sizes.
   * - 29
     - A 100-sample confirmation and a calibration take 8 to 18 minutes on 8 cores, against 3 planned in CI.
     - medium
     - Calibration and confirmation run in ``make spread`` outside CI and record each chosen candidate with the hash of its trimmed CDL, and ``zitrim size`` fails when its CDL no longer has that hash.
     - tests/test_spread_choice.py changes one device of a recorded choice by one step and expects the size step's chooser to fail, and the minutes of each CI stage, which ``make test`` prints.
   * - 30
     - A 100-sample confirmation against a 400-sample kit figure leaves five held-out edges within 1.5 standard errors of parity, so the seed decides them.
     - medium
     - 400 samples for both cells, more than two standard errors below the kit passes, more than two above fails, and an edge in between is undecided and stays on the pending list.
     - The decision tests of tests/test_spread.py, with values just inside and past two standard errors on both sides. doc/spread.md decides every edge at 400 samples, and the row ``study:spread:not_above_kit`` names each edge that is above or undecided. The 100-sample confirmation only orders the shortlist.

Cases from the second review
----------------------------

A second review read the plan and filed four cases without simulating them. We checked each with the shortest run that shows it, at one corner and on the kit's own cells, since ours are not drawn yet. All four held. The runs are the decks of benches/review/ and the tables that ``make review-cases`` prints and writes to build/review/results.txt. Inputs are straight ramps of 100 ns at tt and 1 us at ss, from 0 to 100%, and delays are taken at 50% of VDD.

.. list-table::
   :header-rows: 1
   :widths: 4 18 18 34 26

   * - No.
     - Case
     - What we ran
     - What it showed
     - Rule for the part when it is built
   * - 1
     - The hold check derates every cell late by the same factor, so two equal clock branches stay equal and a hold failure from mismatch between them never shows.
     - A hand calculation for two adjacent flip-flops at ss on separate clock buffers, with 2 us per buffer, 5 us from CLK to Q and a sigma/mean of 0.31 (make review-cases, benches/review/run.py, ss_0p30V_25C).
     - With every delay times 1.93 the data arrives 9.65 us after the capture clock and hold passes. With the lognormal 3 sigma factors of 0.403 and 2.481 the data arrives at 2.82 us (0.81 us in the buffer and 2.02 us in the flip-flop) and the capture clock at 4.96 us, a margin of -2.14 us. Taken as three independent normal cells, the margin has a mean of 5.00 us and a sigma of 1.78 us, so it still fails at 3 sigma (-0.34 us). The case held.
     - The hold check derates the launch clock and data early and the capture clock late, and the setup check does the reverse. The factors are exp(-3 s) and exp(3 s), where s is the sigma of ln(delay) from the spread study. The setup and hold constraints are derated too, and the shared part of the clock tree is not derated against itself.
   * - 2
     - Four gate levels between flip-flops do not fit the derated setup budget at ss.
     - The kit's nand2_1 at fanout 3 and dfrbp_1 CLK to Q and setup, and the budget table (make review-cases, benches/review/nand2_fo3_ss.sp and dfrbp_setup_ss.sp, ss_0p30V_25C).
     - The review's arithmetic is right, with 33.2 us at 5, 3 and 6 us times 1.6, 50.4 us at 7 and 4 us times 1.93, and 35.0 us for two levels there. We measured 2.44 to 2.96 us for a nand2_1 level, below the plan's 3 to 4 us, 4.75 us (rise) and 6.41 us (fall) from CLK to Q, and a setup of 8.44 us for a rising D under the rule of case 4, above the plan's 6 us. With the worst of each, four levels need 37.6 us at 1.6 and 43.7 us at 1.93. Two levels fit at 1.6 (28.2 us) and one at 1.93 (26.5 us). The case held.
     - The depth between flip-flops comes from the derated budget at ss, factor times (CLK to Q plus the levels' delays) plus setup within 30.5 us, with our ss Liberty and the spread study as inputs. With the kit's figures that is one level, so the carry, the group match and the restart are pipelined to one level, and a second level is used only where the slack check shows room.
   * - 3
     - The ratio bench measures an arc in one side-input state, but the rise of zt_aoi21_1 from B1 to Y speeds up when both A inputs are low and both parallel pmos conduct.
     - The kit's a21oi_1 driven by inv_1 and loaded by four inv_1, B1 to Y in the states (A1, A2) = (1, 0), (0, 1) and (0, 0) (make review-cases, benches/review/aoi21_side_states.sp, tt_0p30V_25C).
     - The rise delay is 139.4, 132.5 and 110.4 ns, and the fall delay 115.6, 115.4 and 115.1 ns, so the ratio is 1.206, 1.148 and 0.960. The least ratio is 0.796 of the greatest, so a cell balanced to 1.0 in (1, 0) reads about 0.80 in (0, 0), on the lower limit. The case held, a little milder than the 0.75 it predicted.
     - The ratio bench measures each arc in every side-input state that sensitises it, pairs the rise and fall of the same state, and reports the least and the greatest ratio over all states.
   * - 4
     - The characteriser takes setup at the edge of capture, where CLK to Q is far longer than the delay in the Liberty.
     - The kit's dfrbp_1 with a rising D and four inv_1 loads, 16 setup points from 1000 to 250 ns and two bisections in one ngspice process (make review-cases, benches/review/dfrbp_setup_pushout.sp, tt_0p30V_25C).
     - CLK to Q is 472.7 ns at a relaxed 2 us setup. The smallest passing point of the sweep, 500 ns, gives 1290.7 ns (+173%). The plan's bisection ends at 484.4 ns with 1983.0 ns (+320%). Counting a capture only within 10% gives 695.3 ns with 519.0 ns (+9.8%), 211 ns more setup. At ss the same rule gives 8.44 us. The case held.
     - A capture counts only when CLK to Q stays within 10% of its relaxed value, taken at a setup of about four times CLK to Q, and the passing end of the bisection goes into the Liberty. The same holds for every constraint of the flip-flop.

Cases 1 and 2 together leave one question for the block. With the lognormal late factor of 2.48 that case 1 asks for at a sigma/mean of 0.31, one level between flip-flops already needs 31.7 us (make review-cases, benches/review/dfrbp_setup_ss.sp and nand2_fo3_ss.sp, ss_0p30V_25C). The spread of our own cells from the spread study decides whether a per-cell factor leaves room for the counter, and otherwise the derate has to add the spread of the cells on a path in quadrature.
