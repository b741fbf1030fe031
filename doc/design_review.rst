=====================================
ovoid-seed design review table
=====================================

1. Scope
========

This table follows every finding of the design review of the architecture (findings R1 to R10), the cases of the second review of the plan (S1 to S4), the findings of the review of the changed plan (R11 to R15), the findings made while building the parts (P1 onwards), the choice of the bit cell with the review of the plan change that it brought (V1 onwards), and the review of the decoder and control slices as drawn (C1 onwards). Each row gives the failing case, its severity, the fix or the reason for none, the test or run that covers it, and its status. A row stays open until the test or run that covers it exists and passes. A row whose test belongs to a later part names that part.

2. Findings of the architecture review
======================================

The findings below come from the design review of the architecture. The fixes are those of the plan, in the parts where they apply.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 24 8

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - Bitlines are never precharged before the first read, so after power-up, hold or standby the first read senses the sense stage's own offset.
     - high
     - Precharge whenever no word line can be up: while CLK is high and whenever the latched REN is low.
     - read bench from a DC point with bitlines at 0 V and no clock edge before the first read, at 2 and 8 rows and every corner, and a read after 1 ms with REN low at ss_100C_1v60. The sense slice turns the precharge on while PCH or STBY is high. Rows read_2 and read_8 of signoff ovoid_cells (benches/read_2.sp and read_8.sp on the extracted columns ovoid_column_2 and ovoid_column_8, every row of two columns holding complementary words, from an operating point with the bitlines at 0 V) and read_hold_8 (the first read 1 ms later at ss_100C_1v60): met at every corner in the signoff run of commit 5fd51e4 and in its clean-clone CI run. The benches drive PCH by the rule in place of the control slice, which is not built (pending row plan:cell:ovoid_ctrl), so the row stays open until the control slice drives it.
     - open
   * - R2
     - With a least-size equaliser the equalised cell keeps its previous value at the slow corners.
     - high
     - Equaliser nfet 0.80 um and pfet 0.60 um; inverters at twice the least length (P3). EVAL width 6 ns, the least in 1 ns steps at which two_start holds for 32 samples at both slow corners. The study equaliser (report doc/reports/equaliser.txt) shows the difference left by a full-swing start decaying at every corner.
     - history spec row of signoff ovoid_cells (two_start, 32 samples at ss_100C_1v60 and ss_n40C_1v60): met, 1 in every sample. History figure of the Monte Carlo study over the whole grid: 0 of 64 samples in the CI run; 21 of 1,024 samples in make study (doc/reports/monte_carlo_bit_tg.txt), 19 of them following their start, 16 at ss_n40C_1v62 and all at 1.62 V, so the 6 ns EVAL width does not erase the start there for every sample. Pending row study:monte_carlo_bit_tg:history:all:1024. tests/test_monte_carlo.py checks the study's history against two_start's agree over the same samples. The macro's cell is now ovoid_bit_gdi (section 6): 0 of 1,024 samples in make study (doc/reports/monte_carlo_bit_gdi.txt) and its history_gdi row met.
     - closed
   * - R3
     - The slow corner for evaluation is ss at -40 C, where the pull-ups are in weak inversion and resolution takes up to about 28 ns.
     - high
     - ss_n40C_1v60 is a corner of ovoid_cells. The evaluation study fits the regeneration time constant at every corner and states t_res per macro (R12); unresolved samples fail the resolve_time row and are never dropped, and the Monte Carlo study counts an evaluation unresolved by the t_res of its condition apart from flips.
     - resolve_time spec row (puf_eval, 32 samples at ss_n40C_1v60): met, 35.2 ns at most. Evaluation study in the Monte Carlo study: tau 5.38 ns and t_res of the 8 x 8 macro 71.7 ns over 64 samples (CI) and 72.0 ns over 1,024 (make study) at ss_n40C_1v60, over the 50 ns budget (pending row study:evaluation_bit_tg:t_res_8x8:ss_n40C_1v60:1024). The macro's cell ovoid_bit_gdi gives 29.7 ns over 1,024 samples, within the budget. Unresolved evaluations: 0 of 2,304 (CI), 3 of 36,864 (make study, pending row study:monte_carlo_bit_tg:unresolved:all:1024). The read bench after the EVAL recovery belongs to the macro.
     - open
   * - R4
     - CI cannot end in 60 minutes on 2 cores if the 8 x 8 read port is characterised in CI.
     - high
     - CI signs off the macro at 2 x 2 and 2 x 1 and spot-checks the committed 8 x 8 Liberty; the 8 x 8 Liberty and larger sizes go to make release.
     - .ci/run prints the wall time of every stage. Only the stages built so far run; the whole budget is judged once all stages exist.
     - open
   * - R5
     - An open standby chain is not caught, because VL is set by a balance of leakages.
     - high
     - Every register input at VGND in standby; the chain carries the column's standby current; the retention bench loads VL with a stated current and holds it in a window.
     - Retention bench (benches/retention.sp, ovoid_dff_tg_stack on ovoid_sal, both extracted, VL loaded by 40 pA): rows retention (the word kept) and retention_vl (VL between 0.97 and 1.5 V) at every corner of signoff ovoid_cells, and the fault open_standby_chain (tests/faults/open_standby_chain.patch, the chain's only mcon to VL removed in layout and its source moved to a net of its own in the schematic, LVS-clean) pointed at retention_vl. The standby study states per corner that the chain carries the load (40 pA, VL 1.386, 1.270, 1.050 and 1.477 V at tt_025C_1v80, ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95) while the STBY pfet's off-current is at most 0.012 of it (ss_100C_1v60), and checks VL against VPWR less the chain's drop at the load from its own I-V within 50 mV. With the chain open, schematic runs of the bench gave VL below 0 V at every corner, while the word was still kept at ss_n40C_1v60 and ff_n40C_1v95, so only the VL row sees the fault there.
     - closed
   * - R6
     - An ADDR change just after the falling CLK edge meets a rising-edge setup check yet lets two rows discharge the bitlines.
     - medium
     - ADDR and REN held by input latches that close at the falling edge, with setup and hold to that edge.
     - Bench strip_order (benches/strip_order.sp): the extracted ovoid_strip_2 reads two extracted columns of complementary words, and ADDR moves to the row of opposite data 1 ns after the first falling edge. Row strip_order of signoff ovoid_cells is met at tt_025C_1v80 and ss_100C_1v60: the other row's word line stays under 10 % of VPWR until the next falling edge, and both reads load their own row's word. The address latches are ovoid_addr, open while CLK is high.
     - closed
   * - R7
     - Leakage figures read ngspice's default gmin instead of the devices.
     - medium
     - gmin of 1e-15 in the [spice] options of ovoid_cells, in the equaliser and evaluation studies and in every characterisation run. The characteriser measures each of the eight leakage states of both registers again at a tenfold lower gmin and marks a state floor-limited in the Liberty where it moves by 5 % or more; none was marked in the run of python -m ovoid_seed.characterise at the three corners. Leakage states are held for 20 ms, so that nodes between stacked footers settle.
     - arcs check of signoff ovoid_cells, which compares three leakage states of each register at every corner with its own ngspice runs: met. Stack bench (benches/stack.sp on the extracted cells ovoid_stack_single and ovoid_stack_pair): X at gmin 1e-15, 1e-18 and 1e-19, with the row stack_gmin (a tenfold lower gmin moves X by less than 5 %) met at tt_025C_1v80 and ss_100C_1v60. In the standby study of the CI run (python -m ovoid_seed.study.standby, 64 samples) X is 35.9 at gmin 1e-15 and 59.1 at 1e-18 at tt_025C_1v80, so 1e-15 still reads the floor for the pair's 3 fA; at ss_n40C_1v60 the single footer leaks 42 aA and X is reported as floor-limited. tests/test_standby.py compares X of the channel currents (71.1 at tt_025C_1v80) with the hand calculation from the subthreshold slope, DIBL and body coefficients of the devices' own runs (75.5), within a factor of 1.5. The leakage sweep of the study runs at gmin 1e-16 with its check at 1e-17, and the leakage bench of signoff at 1e-15 with its check at 1e-16 (row leakage_gmin, met at every corner).
     - closed
   * - R8
     - The standby budget of half cannot be met at ff_n40C_1v95, where GIDL carries almost all of the register's leakage.
     - medium
     - The half bound binds at tt_025C_1v80 and ss_100C_1v60; every corner states its channel, junction and GIDL parts.
     - Standby study (python -m ovoid_seed.study.standby, report in CI's output and doc/reports/standby.txt from make study): every state of both registers and dfxtp_1 split into channel, junction and GIDL parts at every corner and at ff_n40C_1v95, from the devices' own currents and checked against the supplies' power in the same run, at VL from VPWR down to 0.5 V with the wells on VPWR and on VL. With an ideal VL source at the planned level (VPWR - 0.5 V) the stacked register leaks 0.032 of the plain one at tt_025C_1v80 (met) and 0.53 at ss_100C_1v60 (missed, pending row study:standby:register_standby:ss_100C_1v60:64), where junctions to the VPWR-tied wells carry 19 of its 24 pW; with the wells on VL the ratio there is 0.37. At ff_n40C_1v95 GIDL carries 43.8 of 43.8 pW and stacking removes 0.05 pW. The figure with the drawn SAL block belongs to its part.
     - open
   * - R9
     - A 2x pull-down moves the offset by about 0.9 sigma, and a 30-sample uniformity row misses it about half the time.
     - medium
     - The widened pull-down fault (tests/faults/widened_pull_down.patch, inverter A's pull-down at 0.84 um in schematic and layout) runs the study's uniformity test at 256 samples, bounds 0.406 to 0.594, as a [[fault]] of signoff ovoid_cells on every CI run.
     - The fault is not caught: the patched cell gives 0.418 (214 of 512 evaluations of 256 samples), inside the bounds, because the 0.9 sigma came from the sigma that the old bisection read (P7); with the true sigma of about 21 mV the pull-down moves the offset by about 0.2 sigma. Pending row ovoid_cells:faults:widened_pull_down; the design is not weakened to catch it. tests/test_monte_carlo.py checks that the bounds at 256 samples exclude 0.22 and admit 0.500, the clean cell's fraction in the CI run.
     - open
   * - R10
     - Evaluation energy grows with the EVAL width, because the equalised pair draws crowbar current for the whole pulse, so the 100 fJ budget had no bound.
     - medium
     - The budget is stated at tt_025C_1v80 at the EVAL width of 6 ns; the study evaluation prints the EQ power per bit at every corner. Inverters at twice the least length halve the crowbar current.
     - energy spec row (puf_eval at tt_025C_1v80): met. tests/test_evaluation.py runs puf_eval at 4 and 6 ns and checks that the energy slope equals VPWR times the supply current at the EQ operating point within 10 % (6.574 fJ/ns against 6.573 uW on the extracted cell).
     - closed

3. Cases of the second review of the plan
=========================================

The cases below were found by reading the plan and the specification, without simulation. None of the parts they concern is built yet, so each rule is held here and in signoff/pending until its part comes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 24 8

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - S1
     - The Monte Carlo study has no noise, so repeated evaluations of one die never differ. A kT/C estimate of 1.7 mV differential against a 20 mV mismatch sigma flips about 2.7 % of bits, more than the 2 % mean reliability target.
     - high
     - The study takes sigma_n at each condition from the S-curve of noisy transients, with sources calibrated to the noise analysis at the equalised point, and each sample's bit as Phi(offset / sigma_n). The 5 % and 2 % limits stay.
     - Monte Carlo study (make study): sigma_n 2.0 to 5.5 mV over the grid, 2.47 mV at tt_025C_1v80; one evaluation worst 15.7 % and mean 6.6 %. tests/test_monte_carlo.py compares sigma_n times the initial split that an offset is worth (1.02) with kT/C of the extracted Q and QB (1.50 mV at tt_025C_1v80) within a factor of 2, the sampled sources' rms with the noise analysis, and Phi and the majority of three with repeated noisy evaluations of two samples. The reliability targets themselves miss (R11).
     - closed
   * - S2
     - No CLK pulse width or period limit reaches the block's timing analysis, so a short low phase lets the register load before the bitlines have developed.
     - high
     - Measure the least CLK low width, high width and period by correct reads, for each size and corner, and write them into Liberty and the Verilog specify block.
     - read-port characterisation and the arcs check of the macro's Liberty. Part: macro views (work order step 6). The least CLK low width by correct reads of every row is measured at every corner for the columns of two and eight rows (benches/read_low_2.sp and read_low_8.sp, rows clk_low_2 and clk_low_8 of signoff ovoid_cells: 0.79, 1.38 and 1.48 ns for eight rows at tt_025C_1v80, ss_100C_1v60 and ss_n40C_1v60, signoff run of commit 5fd51e4). Pending row review:clk_width_and_period for the high width, the period, the macro sizes and the views.
     - open
   * - S3
     - The Verilog model returns the expected word even if EVAL is never pulsed, so a block that never evaluates passes its testbench.
     - medium
     - The model starts its array at X; RESPONSE is preloaded only through a separate parameter that the macro's logic check sets. X remains until the first EVAL pulse has ended and t_res has passed.
     - a model test that reads before any EVAL pulse and expects X. Part: macro views. Pending row review:model_x_before_eval.
     - open
   * - S4
     - The clock gate takes REN from a latch that is open while CLK is high, so REN changing just after the rising edge shortens or adds a register clock pulse.
     - high
     - A second latch, fed by the latched REN and open only while CLK is low, drives the clock gate.
     - Bench strip_ren (benches/strip_ren.sp) on the extracted ovoid_strip_2, REN moving one edge time after CLK has risen: row strip_ren_whole is met at every corner (the GCLK pulse after REN falls is at most 0.1 ns shorter than CLK's high phase, and REN rising adds no pulse, GCLK under 10 % of VPWR). Row strip_ren, which also bounds how much longer the pulse may be, misses at ss_100C_1v60 (0.149 ns longer) and stands in pending.
     - closed

4. Findings of the review of the changed plan
=============================================

The findings below come from the review of the changed plan, which worked cases through the sections changed after the second review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 24 8

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R11
     - A single evaluation cannot meet the reliability targets once noise counts: with sigma_n near 0.3 of the mismatch sigma about one bit in ten differs between two evaluations at tt.
     - high
     - The delivered word is the bitwise majority of N evaluations, N at most 15; the study states the delivered figure for every odd N, the one-evaluation figure and the figure without noise beside it.
     - Monte Carlo study, make study (doc/reports/monte_carlo_bit_tg.txt): no odd N up to 15 meets the targets; at N = 15 worst 13.9 % at tt_n40C_1v62 and mean 4.7 %, and without noise 13.7 % and 4.3 %, so bits that change sides between conditions carry the miss, not noise. CI run at 64 samples: 12.6 % and 4.5 %. Pending rows study:monte_carlo_bit_tg:reliability_worst, reliability_mean and majority_count at 1,024. The candidate study chose ovoid_bit_gdi (section 6), whose one evaluation meets both targets at 1,024 samples (worst 1.37 %, mean 0.69 %), so its least N is 1 (doc/reports/monte_carlo_bit_gdi.txt).
     - closed
   * - R12
     - t_res as a per-bit 99.9 % quantile leaves 6.2 % of 8 x 8 macros with a bit unresolved when the wait ends.
     - high
     - t_res is the per-bit quantile 1 - 0.001 / (rows x columns), stated for 2 x 2, 8 x 8 and 64 x 64.
     - Evaluation study, make study: 57.1, 72.0 and 94.4 ns at ss_n40C_1v60; the 8 x 8 figure misses its 50 ns budget (R3). Each Monte Carlo evaluation waits its condition's 8 x 8 t_res; 3 of 36,864 did not resolve by it. tests/test_evaluation.py: macro quantile, a t_res just past its budget, and the tau ln 64 step from 8 x 8 to 64 x 64.
     - open
   * - R13
     - A read latched just before STBY rises keeps its word line up through standby and loads an undefined word at wake.
     - high
     - STBY clears both REN latches, holds every word line low and turns the precharge on.
     - Bench strip_standby (benches/strip_standby.sp) on the extracted ovoid_strip_2 at ss_100C_1v60: a read latched at the falling edge, STBY 1 ns later, 1 ms of standby and a wake. The word lines stay under 4 mV from 1 ns after STBY and GCLK under 3.4 mV at the first rising edge, while PCH reaches only 0.83 V 1 ns after STBY, so the row misses on that figure (pending row ovoid_cells:spec:strip_standby); the sense slices take STBY into their precharge gate directly. The macro's retention bench is not built (pending row review:standby_clears_ren).
     - open
   * - R14
     - One pending key cannot serve two sample counts, so CI fails on a stale row or the full study's miss is unlisted.
     - medium
     - Study keys study:STUDY:FIGURE:WHERE:COUNT name the count they were judged at; a run fails on an unlisted miss and on a row of a study and count it judged that does not miss.
     - tests/test_keys.py: an unlisted miss fails, a listed row with no miss fails, a row of a figure the run does not know fails, a figure that misses at 64 and not at 1,024 needs exactly its own key, a garbled row fails. CI judges the 64 and 256 sample keys, make study the 1,024 keys.
     - closed
   * - R15
     - EVAL width and recovery as Liberty constraints fail the arcs check, because the nominal netlist resolves in about 2 ns at tt.
     - medium
     - t_eq and t_res are datasheet figures held by spec rows under mismatch and by the glue logic's cycle counts, which the block's testbench checks.
     - puf_eval and two_start rows of signoff ovoid_cells: met. The block testbench's cycle-count check belongs to the block (work order step 7). Pending row review:eval_cycle_counts.
     - open

5. Findings while building
==========================

The findings below were made while drawing the parts.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 24 8

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - P1
     - A planar layout of a cross-coupled pair cannot be exactly mirror-symmetric: a shape on the centre line is its own mirror, so Q and QB cannot both cross it.
     - medium
     - Every shape of ovoid_bit_tg is mirror-symmetric except the crossing, which is a met1 bar with its mcons for QB and the same group mirrored and moved up by one met1 track for Q.
     - tests/test_bit_tg.py: the cell is symmetric outside the crossing, the crossing is met1 and mcon only, the two groups are mirror images one track apart, and a shape moved by 5 nm on any drawn layer is found. The bias that remains is measured by puf_offset (P4).
     - closed
   * - P2
     - At the starting row pitch of 5.44 um the bit cell measures 30.03 um2, over the area goal of 30.0 um2.
     - low
     - Row pitch of 5.10 um (15 met1 tracks), with 0.30 um rails; the cell measures 28.152 um2.
     - goals check of signoff ovoid_cells (figure ovoid_bit_tg.area_um2).
     - closed
   * - P3
     - With least-length inverters, two_start at ss_n40C_1v60 missed one of 32 samples even at 8 ns of EQ on the extracted cell. During EQ each inverter sits near its trip point and drives its node through a loop gate that is barely on at mid-rail at that corner; the inverter's mismatch current saturates the gate, and its output drifts for tens of ns from where the previous value left it.
     - high
     - Inverters at 0.30 um length: the loop gate then holds the inverter output, and the crowbar current during EQ halves (6.6 uW against 12.3 uW at tt_025C_1v80), which pays for the 6 ns EVAL width within the energy budget.
     - history and energy spec rows of signoff ovoid_cells, both met.
     - closed
   * - P4
     - The first crossing ran its QB bar beside the end of the EQ gate and its Q bar beside the end of the EQB gate. EQ falling and EQB rising then kicked Q up and QB down (108 aF of unbalanced coupling), and the uniformity row read 0.72 at tt_025C_1v80, outside its bounds.
     - high
     - Both crossings now pass over the EQ gate poly on the centre line alike, and the nodes meet the equaliser through li1 that is mirror-symmetric. The quiet RWL line lies below the QB bar and a VGND strip (fed by met2 on the centre line) above the Q bar, so both nodes carry the same load (Q 2004 aF, QB 1995 aF extracted).
     - uniformity spec row (0.50 at tt_025C_1v80 over 64 samples) and the bias of the study evaluation, held at most 0.1 of the offset sigma by make study-ci (--require-bias); puf_offset gives -0.113 mV at tt_025C_1v80 in signoff sim and in the study, against a sigma of about 14 mV.
     - closed
   * - P5
     - The first characterisation of ovoid_dff_tg_stack gave leakage of up to 5.6 nW where signoff's own runs gave 16 pW: the states were read 18 ns after they were set, while the nodes between stacked footers still discharged.
     - medium
     - Each state is held for 20 ms and the supply current averaged over its last 2 ms.
     - arcs check of signoff ovoid_cells (leakage items of ovoid_dff_tg_stack at every corner): met.
     - closed
   * - P6
     - The least CLK low pulse of ovoid_dff_tg at ss_n40C_1v60 was searched loading a 1 only; loading a 0 needs 320 ps, more than the 305 ps written.
     - medium
     - Each pulse width is searched loading a 1 and loading a 0, and the greater is written.
     - arcs check of signoff ovoid_cells (pulse items at every corner): met.
     - closed
   * - P7
     - ngspice draws the mismatch again at every reset and mc_source in the project's own runs. The evaluation study's bisection altered the offset and reset at each step, so each step judged another cell, and the study read a flip-offset sigma of 12.4 to 12.9 mV where the cells have 20 to 23 mV.
     - high
     - setseed k before every reset of sample k, which draws the same devices again. The Monte Carlo study's mismatch sessions set each condition by alter and option temp, so a sample needs one reset a start.
     - tests/test_evaluation.py: the mismatch deck sets the sample's seed before every reset. tests/test_monte_carlo.py: sample k draws the same shifts at tt and ss and other shifts for other seeds, and the study's searched offsets agree with the evaluation study's bisection within 0.6 mV. signoff's 64-sample uniformity row reads 29 of 64 at tt_025C_1v80, the count of the evaluation study over the same seeds.
     - closed
   * - P8
     - trnoise gives a different sequence in every session, seed or not, so noisy runs could not be repeated. trrandom repeats with setseed, but gives no noise at all when its delay is not an exact multiple of its step (0.5 ns at 15 ps, 6.05 ns at 5 ps).
     - high
     - The noise sources are trrandom from time zero, and a noise session fails when its runs at one offset with different seeds give one resolve time.
     - the guard in every noise session of the study; tests/test_monte_carlo.py compares the rms of Q - QB under the sampled sources with the noise analysis.
     - closed
   * - P9
     - The offset read from one evaluation's resolve time through the nominal cell's resolve times is off by a factor of up to 2.3 at tt_025C_1v80 and up to 6 at tt_n40C_1v62 (a sample bisected at 29.6 mV read as 4.9 mV), because each sample regenerates at its own rate and its release kick differs.
     - high
     - The study searches each sample's flip offset at each condition with the offset source (4.5 sigma_n toward the flip point, then 6 bisection steps), and fits the spread for t_res as a normal known within that bound and by its side beyond.
     - tests/test_monte_carlo.py: searched offsets against the evaluation study's bisection within 0.6 mV and far samples beyond the bound; tests/test_figures.py: the censored fit against a known normal and in both senses.
     - closed
   * - P10
     - About 70 % of the output noise variance at the equalised point comes from the equaliser (1.07 of 1.32 mV from its nfet at tt_025C_1v80), which is off once the bit regenerates. Sources calibrated to all of it gave sigma_n of 4.5 to 4.7 mV at tt, against 2.5 mV with that share switched off at release.
     - high
     - The equaliser devices' share, read from the noise analysis per device, drives a second pair of sources scaled by EQ over VPWR.
     - tests/test_monte_carlo.py: sigma_n times the split gain against kT/C within a factor of 2; the share is checked to add up with the other devices' parts to the total within 1 %.
     - closed
   * - P11
     - A behavioural source fed by trrandom's bare steps stops the transient with a time step too small.
     - medium
     - The equaliser's unit source drives 1 ohm with a capacitor of 0.3 of the step.
     - every noise session of the study; a stopped run fails its echo check.
     - closed
   * - P12
     - test_crossing_is_the_only_asymmetry checked only that some asymmetry exists, so a one-sided device change outside the crossing passed it.
     - low
     - The test also requires every asymmetric layer to be a layer of the crossing.
     - tests/test_bit_tg.py; it fails on the layout of the widened pull-down fault (diffusion, poly and nsdm asymmetric).
     - closed
   * - P13
     - The S-curve at CI counts (76 runs a condition) gives sigma_n to about 25 %: 4.67 +- 1.02 mV at tt_025C_1v80 against 2.47 +- 0.25 mV from 248 runs.
     - low
     - None at CI counts, which the CI time allows; make study runs 248 runs a condition and its report is the reference for the noise figures.
     - doc/reports/monte_carlo_bit_tg.txt (make study).
     - open
   * - P14
     - The pass-transistor candidate drawn with the transmission-gate cell's node names passes a high level through an nfet only to VPWR less a threshold, so Q never reached the resolve threshold of 80 % of VPWR (the calibration at +0.01 mV did not resolve at any of four conditions, schematic) and its read stack would see a weak high.
     - high
     - The inverters of ovoid_bit_pt drive Q and QB directly, at full swing, where the read stacks and the equaliser sit; the pass devices feed the inverter inputs DA and DB, which cross the centre line.
     - puf_eval_pt resolve_time_pt row of signoff ovoid_cells and the Monte Carlo study of ovoid_bit_pt (no unresolved evaluation).
     - closed
   * - P15
     - The gate-diffusion-input cell's flip offsets at the input of inverter B have a sigma near 90 mV, and sample 54 flips beyond the bracket of +-200 mV of the evaluation study at all three corners (schematic).
     - medium
     - The bracket of puf_offset and the evaluation study is +-500 mV, bisected in 24 steps (nominal) and 11 steps (samples).
     - The evaluation study of ovoid_bit_gdi at 64 and 1,024 samples: every sample bracketed.
     - closed
   * - P16
     - A search bound of 4.5 sigma_n holds too few samples when sigma_n is a small part of the mismatch sigma: one sample of 64 at ss_n40C_1v62 for ovoid_bit_gdi, so the spread of the offsets could not be fitted.
     - medium
     - The bound is at least 12 mV, and the bisection within it continues to sigma_n / 8. The censored fit moves its window of sigma by its own span, twice at most, when the best lies at its edge.
     - tests/test_monte_carlo.py (floor and steps, just past each), tests/test_figures.py (a sigma of 40 mV recovered from a bound of 3 mV; a sigma beyond every window fails).
     - closed
   * - P17
     - The censored fit took 0 x log(0) as nan where a side held no sample and its probability underflowed, and the grid search then read the first nan as its best, reporting a sigma at the edge of its search (pass-transistor cell at tt_125C_1v62, schematic).
     - medium
     - A side with no sample adds nothing to the likelihood, and the sides use the logarithm of the normal distribution, which keeps far tails finite.
     - tests/test_figures.py: a fit with an empty side recovers its normal.
     - closed
   * - P18
     - The gate-diffusion-input cell resolves with a tau near 20 ps. At the 50 ps time step its calibration's resolve times did not fall as the offset grew (tt_025C_1v98, schematic).
     - medium
     - The calibration runs at a 5 ps step.
     - The calibration of every candidate at every condition in the Monte Carlo study (it fails on resolve times that do not fall).
     - closed
   * - P19
     - Without a reset between runs, ngspice now and then interrupts a transient at its first point after a stopped one. Two such runs in about 15,000 left a run of one point, which the search would have read as the start's decision.
     - high
     - A transient of the Monte Carlo study that ends with fewer than three points is run again once; the echo of a run that still has one point fails to parse, so the study stops.
     - The Monte Carlo studies of all three candidates at 256 and 1,024 samples ran through.
     - closed
   * - P20
     - The gate-diffusion-input cell's pull-downs conduct only with EQ low, so its DC point with EQ high holds both nodes at VPWR, where a noise analysis sees no decision.
     - high
     - Where a pull-down takes its source from EQ, the noise analysis holds EQ at 0 with EQB low and the equaliser on: the pair sits at its trip point, through which it passes as it decides. This is an approximation of the noise of a strobed decision, stated in the report.
     - tests/test_monte_carlo.py: only the gate-diffusion-input cell pulls down to EQ, and its noise deck holds EQ low and the equaliser on. The design review of the changed plan (section 6) examined the approximation.
     - closed
   * - P21
     - The gate-diffusion-input cell draws its charge partly through EQ. The puf_eval bench counted VPWR alone, so that cell's evaluation energy would have left out what the EQ driver delivers.
     - high
     - The energy and EQ power of puf_eval and of the evaluation study count the charge that the EQ and EQB sources deliver, times VPWR, as the macro's drivers draw it from VPWR.
     - tests/test_evaluation.py: a 2 fF capacitor on EQ gives C x VPWR squared (6.48 fJ at 1.8 V) within 2 %.
     - closed
   * - P22
     - The transmission-gate cell's fault patch no longer applied once the frame of the bit cells moved into a shared module, and the calibration's bracket of +-50 mV could not hold the flip point of the widened gate-diffusion-input cell (+96 mV), so its fault command stopped with an error instead of a uniformity miss.
     - high
     - The patch was written again on the new layout module (Magic still extracts one nfet of 0.84 um); the calibration's bracket is +-500 mV in 20 steps.
     - faults check of signoff ovoid_cells (both widened pull-down faults run).
     - closed
   * - P23
     - The pass-transistor cell's sample 15 at ss_n40C_1v60 keeps one decision across the whole bracket of the evaluation study, because it never resolves: its inverter A input gets only VPWR less a body-affected threshold (0.67 V) and its pull-up stays on against its pull-down. The study stopped at the first such sample, so the candidate had no figures at all.
     - medium
     - A sample that does not flip within the bracket is counted per corner and judged by its own keyed figure (bracketed, target 0); the spread, bias and t_res are taken over the samples that flip.
     - tests/test_evaluation.py: an unbracketed sample is counted and judged, a garbled value still fails. The pass-transistor cell's study at 1,024 samples (make study).
     - closed

   * - P24
     - The bit cells could not be abutted upside down on a shared rail, as a column needs: their rail contacts sat 0.15 um from the edge, so two rows put their mcons 0.13 um apart (ct.2) and their li1 0.13 um apart (li.3), and the centre VGND met2 stopped 5 nm short of the edge (m2.2).
     - high
     - The rail contacts of all three bit cells sit 0.18 um from the edge with their li1 0.095 um from it, and the centre met2 reaches the edge, so that abutted rows merge it.
     - drc of ovoid_column_2 and ovoid_column_8 in signoff ovoid_cells, and drc and lvs of the three bit cells there.
     - closed
   * - P25
     - With the SAL block turned upside down under the register, the two cells' substrate taps face each other 0.26 um apart across the shared VGND edge (difftap.3) with their psdm 0.01 um apart (psdm.1).
     - medium
     - The column places the output stage, turned upside down, between the register and the SAL block; the output stage keeps its nsdm and its rail contact clear of the register's bottom edge.
     - drc of both columns in signoff ovoid_cells.
     - closed
   * - P26
     - An output stage of two NOR gates with series pfets took 1.27 and 1.33 ns from the rising CLK edge to DOUT into 10 fF at ss_100C_1v60 on the extracted column, over the clock-to-output budget of 1 ns.
     - medium
     - The output stage is a NAND of A and the inverse of STBY, which keeps the standby clamp and the cut of a reduced A, and an inverter with a pfet of two 0.84 um fingers (0.93 ns in the schematic run named in the rule table).
     - row clk_out_8 of signoff ovoid_cells (stated, at every corner); the macro's budget stays in pending row plan:budget:clock_to_output.
     - open
   * - P27
     - The read energy moved by 3 % for each halving of the time step with the trapezoidal rule (141, 139 and 135 fJ at 10, 5 and 2 ps on the schematic column), because the supply current rings at the edges; the first read of a bench may find its register already holding the value, so averaging it in lowers the energy of a short column.
     - medium
     - The read benches integrate with the Gear method (134.6 and 135.1 fJ at 10 and 5 ps) and average the energy over the reads after the first.
     - the read check (python -m ovoid_seed.characterise.read): the energy of the 8-row column over the 2-row one against the added bitline capacitance times VPWR squared.
     - closed
   * - P28
     - One EQ driver pair in the control slice cannot meet the edge times and the peak EQ current at every size (R17), and section 4.5 places the drivers there.
     - medium
     - Each decoder row slice (ovoid_dec) drives its own row's EQ and EQB from one line EV, which the control slice gates by STBY; the two NAND gates of a row take each other's output to order their edges. The address latches are a slice of their own (ovoid_addr), one per bit. One reviewer worked cases through the change with schematic runs (section 7).
     - benches dec_row_8 and dec_row_64; rows C1 to C5.
     - closed
   * - P29
     - With the CLK inverter of the control slice at least size, CLKB rose 0.6 ns after CLK fell at ss_100C_1v60 on the extracted strip, and the word line reached 90 % 1.09 ns after the falling edge.
     - medium
     - The CLK inverter is 0.84 and 1.68 um (group clock of CTRL_SIZES); the word line then reaches 90 % after 0.45, 0.69 and 0.75 ns at the three corners.
     - row strip_word of signoff ovoid_cells (stated).
     - closed
   * - P30
     - The word line of 64 extracted bit cells rose from 10 to 90 % in 2.90 ns at ss_n40C_1v60 behind a 1.68 um pfet, and EQ took 5.74 ns to 90 % behind its 1.68 um pfet.
     - medium
     - The RWL inverter is 1.68 and 3.36 um, the phase NAND's pfets 0.84 um, the EQ pfet 3.36 um and the EQB pfet 1.68 um (DEC_SIZES): 1.46 ns for the word line and 2.88 ns for EQ.
     - rows rwl_rise_64 and eq_up_64 (stated), and the decoder check (python -m ovoid_seed.characterise.decoder): 1.462 ns against a hand estimate of 1.325 ns, within a factor of 2.
     - closed
   * - P31
     - Every address latch has its A pad at the same place, so the strip's input lines of three bits lay on one met2 line and joined A0 to A2 (found by reading strip_array.py while drawing ovoid_addr). DRC cannot see it.
     - high
     - Each bit comes up on a track of its own and turns onto its pad in met2, the lowest latch on the nearest track, so that no turn crosses a line that goes on up.
     - LVS of ovoid_strip_8 and bench strip_rows_8 (every address raises its own word line) in signoff ovoid_cells.
     - closed
   * - P32
     - The ties of absent address bits to VPWR put a via on each row's own rail, so two rows sharing a rail had vias 0.30 um apart (via.2, DRC of ovoid_strip_8).
     - medium
     - Rows that share a rail share one via on the edge between them.
     - DRC of ovoid_strip_8.
     - closed
   * - P33
     - The address latch turned over under the control slice brings its nsdm to their shared VGND edge, where the control slice's stopped 0.315 um inside (nsdm.2).
     - low
     - The control slice's first row runs its nsdm down to that edge beside its tap.
     - DRC of ovoid_strip_2 and ovoid_strip_8.
     - closed
   * - P34
     - Two columns abutted side by side joined their VL rails at the shared edge, so their SAL blocks stood in parallel (LVS of ovoid_array_2x2: one net and one device of each kind fewer than the schematic).
     - medium
     - The stacked register's supply rail stops m1.2 / 2 inside both side edges, with its mcon pads turned along the rail.
     - LVS of ovoid_array_2x2.
     - closed
   * - P35
     - The strip's slices share rails only in pairs, so the address latch's and most decoder rows' wells and supplies were not joined to VPWR (LVS of ovoid_strip_2).
     - medium
     - The strip draws VGND and VPWR spines on met2 tracks 15 and 17, free in every slice, with one via on each rail.
     - LVS of ovoid_strip_2, ovoid_strip_8 and ovoid_array_2x2.
     - closed
   * - P36
     - When STBY rises, the STBY pfet couples VL above VPWR, and only the register's leakage brings it down, slowly at 25 C and below.
     - low
     - None; README section 5 states it.
     - No run measures it.
     - open

6. Choice of the bit cell and the change of plan
================================================

Three bit cells were drawn at equal area (5.52 x 5.10 um) with the same ports and frame, one in each style of the reference paper (Leakage Power Reduction and Analysis of CMOS Sequential Circuits, section 3): ovoid_bit_tg (transmission gates), ovoid_bit_pt (pass transistors) and ovoid_bit_gdi (gate-diffusion-input cells). The selection rule takes, among the cells that meet uniformity, uniqueness and the bias bound, the one with the lowest worst-condition flip rate with noise for one evaluation, and ties go to lower energy. It is product code (python -m ovoid_seed.study.candidates) and its report, doc/reports/candidates.txt, names the run of make study that it reads. It chose ovoid_bit_gdi, which the rule table now names (BIT_CELL).

6.1 Plan change
---------------

The chosen cell changes the plan's text in the sections below. The plan itself is the specification's and is not edited here, so the change is recorded here and the later parts follow it.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - plan section
     - change
   * - 1 Design and 3.2 Ports
     - Each bit is precharged and then released, and EVAL high precharges every bit. The bit cell is a cross-coupled pair of gate-diffusion-input cells (the paper's third style), made mirror-symmetric and chosen from three candidates.
   * - 3.3 Operation
     - In the evaluate mode every bit is precharged and then resolves. EQ is also the source of every bit's two pull-downs, so the EQ driver holds EQ at VGND whenever EVAL is low, in standby and from power-up, sinks the discharge current of every bit when EQ falls, and carries each bit's hold current while EQ is low. No bit holds a value while EQ is high. EQB rises no later than EQ falls, with a stated least skew at the farthest bit (V6). t_res is set at ss_n40C_1v60, the slowest corner for evaluation.
   * - 3.4 Glue logic
     - The noise of the chosen cell is a few percent of its mismatch sigma, so the least majority count N may be 1. N remains the least odd count that meets the reliability targets.
   * - 4.1 Bit cell
     - GDI cell A is a pfet_01v8_hvt from VPWR and an nfet_01v8 from EQ with common gate QB and common drain Q, and cell B is its mirror image. One pfet_01v8_hvt equaliser (gate EQB) joins Q and QB. Every nfet bulk stays at VGND because SKY130 has one p-substrate, where the GDI style would tie it to the N input, and the pfet bulks share the n-well at VPWR. While EQ is high no pull-down conducts and the pull-ups with the equaliser hold both nodes near VPWR. When EQ falls the pull-downs race and the pair regenerates. The precharged state must be unique within t_eq, which two_start holds. The other two candidates stay in the library as signed-off cells.
   * - 7.3 Monte Carlo study
     - For a cell whose pull-downs conduct only with EQ low, the noise analysis holds EQ low with the equaliser on, the trip point through which the pair passes as it decides.
   * - 7.5 Faults
     - The widened pull-down applies to one pull-down of the chosen cell as well (widened_pull_down_gdi). Its nominal flip offset moves from -0.3 to +96 mV at tt_025C_1v80, and the uniformity test at 256 samples reads 0.07 ones and catches it (faults check of signoff ovoid_cells). The transmission-gate cell's fault stays, not caught (0.418 ones at 256 samples, inside 0.406 to 0.594). Section 7.3's figure of 0.22 ones for a 2x pull-down is replaced by these runs.
   * - 8 Budgets
     - The peak EQ current of 5 mA for the 8 x 8 macro includes the discharge current that every bit sinks through EQ when it falls, and is stated with the EQ fall time that the driver gives, at the fast corner as well (V1).
   * - 10 Hazards
     - EQ carries the pull-down current of every bit, so a weak EQ driver or a resistive EQ line slows the release and lets a low node rise while it holds. The EQ driver is sized for the peak EQ current, and the read bench reads every row after the release at every corner.
   * - 12 Next release
     - The bit resolves once from its precharged state each time EQ falls. A random-bit mode on the same array that needs another control gets a cell variant with more row lines.

6.2 Review of the plan change
-----------------------------

One reviewer, given only the specification's limits and the changed plan, reported the findings below. Findings V1, V2, V3, V5 and V6 rest on the reviewer's own ngspice runs of a stand-in cell (schematic, ideal EQ and EQB sources, 12 mismatch samples); the others on reading. Each row gives the run or test that answers it here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 24 8

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - V1
     - With a 50 ps EQ fall every bit sinks 80 uA at tt, 25 C, 1.80 V and up to 138 uA at ff, 125 C, 1.98 V, so 64 bits draw 5.1 to 8.9 mA, over the 5 mA budget. A 1 ns fall gives 2.8 mA at the fast corner.
     - high
     - The EQ driver of the control slice sets the EQ fall time and is sized to it, the budget is stated with that fall time, and the peak is measured at the fast corner too.
     - Benches dec_row_8 and dec_row_64 (the extracted decoder row on 8 and 64 extracted bit cells): one row's EQ driver sinks at most 151 and 202 uA at tt_025C_1v80 (rows eq_peak_8 and eq_peak_64, stated), so eight rows of 8 give about 1.2 mA. The fast corner is not run (pending rows plan:budget:peak_eq_current and review:eq_fall_and_peak).
     - open
   * - V2
     - On the stand-in, 8 of 12 samples decided the other way with a 2 ns EQ fall than with 50 ps, so the bit would depend on the driver, the array and the bit's place on the line.
     - high
     - Not reproduced on the extracted cell with the study's seeded samples: the study's sessions draw each sample by setseed before every reset.
     - Falls of 50 ps, 0.5 ns and 2 ns gave the same decision for all 64 samples at tt_025C_1v80, ss_n40C_1v62 and tt_125C_1v98 (extracted ovoid_bit_gdi, no noise, Monte Carlo study's mismatch sessions). tests/test_monte_carlo.py holds 12 samples to the same decisions at 50 ps and 2 ns.
     - closed
   * - V3
     - The noise point (EQ and EQB low) is unstable: on the stand-in a DC solution latched at Q 1.39 V and QB 0.095 V, where a noise analysis gives the noise of a held latch, and the equaliser (6.5 uS) is weaker than the pull-up's transconductance (36 uS).
     - high
     - The study's DC solution of the nominal cell lands on the symmetric trip point (0.71 to 0.87 V over the grid), and the study now fails when Q and QB lie more than 1 mV apart there. The noise sources stay calibrated at that unstable point and act through the whole release in the S-curve transients, which is an approximation, so the least N is taken from the study and not announced.
     - tests/test_monte_carlo.py: the symmetric schematic holds its trip point, and a pull-down at twice its width latches and fails. A calibration by transient noise over the real EQ and EQB edges is not built (pending row review:gdi_noise_point).
     - open
   * - V4
     - Section 10 has the read bench read every row after a release, but the read bench of section 7.2 starts from a DC point without one, and CI signs off the macro at 2 x 2 only, where an EQ driver sized for 64 bits is never exercised. An IR drop on EQ raises the low node and half opens its read data device.
     - medium
     - The read bench gains a read of every row after a release with seeded mismatch, reporting the peak EQ current, the EQ drop at the farthest bit and the rise of the low node.
     - Part: column periphery and macro (work order steps 5 and 6), pending row review:read_after_release.
     - open
   * - V5
     - The precharged level is not near VPWR: 1.24 V at ss, -40 C, 1.60 V and up to 1.94 V at ff, 125 C, 1.98 V, and it moves with the EVAL width at the fast corner, which the study grid (tt and ss) does not hold.
     - medium
     - The level is stated, and the EVAL width is swept from t_eq to the longest allowed width at ff, 125 C as well.
     - two_start of the reviewer at ss, -40 C, 1.60 V agreed for 12 of 12 samples, and the history rows of signoff hold 32 samples at ss_100C_1v60 and ss_n40C_1v60 (history_gdi, met). The fast-corner sweep is not built (pending row review:precharge_at_fast_corner).
     - open
   * - V6
     - The order of the EQ and EQB edges is not stated. If they overlap, each bit draws about 28 uA, 1.8 mA over 64 bits, and the skew at the far end of the line is not held.
     - medium
     - EQB rises no later than EQ falls, with a least skew at the farthest bit stated for the control slice. A lag of 0.5 ns of EQB changed none of the reviewer's 12 decisions at tt.
     - Bench dec_row_64, rows eq_order_up_64 and eq_order_down_64 (stated, bound 0): at the farthest bit EQB falls 0.36 to 0.43 ns before EQ is at 90 %, and EQ falls 0.29 to 0.40 ns before EQB is back at 90 %. Not met (findings C1 and C2, pending row review:eq_eqb_order).
     - open
   * - V7
     - The plan kept the fraction of 0.22 ones for a 2x pull-down in section 7.3, while section 7.5 gave 0.2 sigma for the transmission-gate cell without a run.
     - medium
     - Both figures now name their runs (plan change, section 7.5 above).
     - faults check of signoff ovoid_cells: widened_pull_down_gdi caught at 0.07 ones, widened_pull_down not caught at 0.418 ones.
     - closed
   * - V8
     - The specification's area goal names ovoid_bit_tg only, so nothing bounds the chosen cell's area.
     - medium
     - The configuration adds the same goal of 30.0 um2 for ovoid_bit_pt and ovoid_bit_gdi.
     - goals check of signoff ovoid_cells (28.152 um2 each).
     - closed
   * - V9
     - EQ is now the array's ground: it must be low in standby and from power-up, an EQ glitch lifts the low node, a runt EVAL starts a partial evaluation, the evaluation energy must count the EQ source, and some wording of the plan still describes the old cell.
     - medium
     - The energy counts the EQ and EQB sources (P21), and the wording is changed (plan change above). EQ held low by STBY and from power-up, and a glitch bench, go with the control slice.
     - tests/test_evaluation.py for the energy. The control slice gates EVAL by STBY before both drivers of every row (cells/ovoid_ctrl.spice, logic check of ovoid_ctrl). Power-good, power-up and glitch benches: pending row review:eq_low_in_standby.
     - open

7. Review of the decoder and control slices
===========================================

One reviewer, given only the requirements, the plan and the change of row P28 with the hand-written schematics, worked cases through them with ngspice runs of the schematics on row lines of assumed resistance and capacitance (5 ohm and 1.1 fF a column) and reported the findings below, each with its runs. The reviewer also found holding: the GCLK pulse stays whole when REN falls after a latched read, and REN moving while CLK is low gives no GCLK or RE glitch, at tt, ss_n40C_1v60 and ff_n40C_1v95 with CLK edges of 50 ps to 1 ns; EQ and EQB have one steady state for each value of EV; STBY clears the latches, RE and the word lines.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 22 6

   * - id
     - finding and failing case
     - severity
     - fix
     - test or run
     - status
   * - C1
     - EQB falls before EQ reaches 90 % at the farthest bit: the EQB NAND trips on EQ at the driver near mid-rail. At 64 columns EQ at the farthest bit is at 56 to 74 % when EQB falls there, at every corner run, and the last bit's low node is at 0.80 to 0.99 V when the equaliser turns on.
     - high
     - Return EQ from the row's far end through a stage with a high trip point, which needs a track in the bit cell's row.
     - dec_row_64, row eq_order_up_64 (stated): -0.43 ns at ss_n40C_1v60 on the extracted row. Pending row review:eq_eqb_order.
     - open
   * - C2
     - EQ falls before EQB has risen at the farthest bit, mirrored: at 64 columns EQB is at 58 to 69 % when EQ starts to fall, and reaches 90 % only after EQ is below half VPWR at tt and ss_n40C_1v60.
     - high
     - As C1, with EQB returned to the EQ NAND.
     - dec_row_64, row eq_order_down_64 (stated): -0.40 ns at ss_n40C_1v60. Pending row review:eq_eqb_order.
     - open
   * - C3
     - The precharge is released by a fixed delay after RN, not by the register clock: with 8 columns of load PCH crosses half VPWR only 0.17 to 0.43 ns after GCLK, and with 64 columns 0.32 to 0.59 ns before it.
     - medium
     - Release PCH from the far end of the GCLK line through a delay matched to the register's master latch.
     - the macro's read bench at the fast corner, pending row review:pch_after_capture. The array's read bench (array_read) reads both rows correctly at the three corners of ovoid_cells.
     - open
   * - C4
     - EVAL is gated by STBY but by no power-good condition, which section 3.3 asks for.
     - low
     - A power-good gate, or the plan changed.
     - pending row review:eq_low_in_standby.
     - open
   * - C5
     - Sections 3.3 and 4.5 still place the EQ drivers in the control slice; the macro's peak EQ current is the number of rows times one row's.
     - low
     - Row P28 records the change, and the peak is stated per row (eq_peak_8, eq_peak_64); the plan's text is the specification's and is not edited here.
     - rows eq_peak_8 and eq_peak_64 of signoff ovoid_cells.
     - open
