=====================================
ovoid-seed design review table
=====================================

1. Scope
========

This table follows every finding of the design review of the architecture (findings R1 to R10), the cases of the second review of the plan (S1 to S4), and the findings made while building the parts (P1 onwards). Each row gives the failing case, its severity, the fix or the reason for none, the test or run that covers it, and its status. A row stays open until the test or run that covers it exists and passes. A row whose test belongs to a later part names that part.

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
     - read bench from a DC point with bitlines at 0 V and no clock edge before the first read, at 2 and 8 rows and every corner, and a read after 1 ms with REN low at ss_100C_1v60. Part: column periphery and macro (work order steps 5 and 6).
     - open
   * - R2
     - With a least-size equaliser the equalised cell keeps its previous value at the slow corners.
     - high
     - Equaliser nfet 0.80 um and pfet 0.60 um; inverters at twice the least length (P3). EVAL width 6 ns, the least in 1 ns steps at which two_start holds for 32 samples at both slow corners. The study equaliser (report doc/reports/equaliser.txt) shows the difference left by a full-swing start decaying at every corner.
     - history spec row of signoff ovoid_cells (two_start, 32 samples at ss_100C_1v60 and ss_n40C_1v60): met, 1 in every sample. The history rate over 1,024 samples belongs to the Monte Carlo study (work order step 3); pending row plan:figure:history_rate.
     - open
   * - R3
     - The slow corner for evaluation is ss at -40 C, where the pull-ups are in weak inversion and resolution takes up to about 28 ns.
     - high
     - ss_n40C_1v60 is a corner of ovoid_cells. The study evaluation fits the regeneration time constant at every corner and states t_res as the 99.9 % quantile; unresolved samples fail the resolve_time row and are never dropped.
     - resolve_time spec row (puf_eval, 32 samples at ss_n40C_1v60): met, 35.3 ns at most. The study evaluation at 64 samples: tau 5.4 ns and t_res 52 ns at ss_n40C_1v60, over the 50 ns budget (pending row plan:figure:t_res). The read bench after the EVAL recovery belongs to the macro.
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
     - retention bench with its VL row at every corner, and the open standby chain fault. Part: SAL block (work order step 4).
     - open
   * - R6
     - An ADDR change just after the falling CLK edge meets a rising-edge setup check yet lets two rows discharge the bitlines.
     - medium
     - ADDR and REN held by input latches that close at the falling edge, with setup and hold to that edge.
     - read bench that moves ADDR between rows of opposite data 1 ns after the falling edge, at tt and ss_100C_1v60. Part: control slice and macro.
     - open
   * - R7
     - Leakage figures read ngspice's default gmin instead of the devices.
     - medium
     - gmin of 1e-15 in the [spice] options of ovoid_cells, in the equaliser and evaluation studies and in every characterisation run. The characteriser measures each of the eight leakage states of both registers again at a tenfold lower gmin and marks a state floor-limited in the Liberty where it moves by 5 % or more; none was marked in the run of python -m ovoid_seed.characterise at the three corners. Leakage states are held for 20 ms, so that nodes between stacked footers settle.
     - arcs check of signoff ovoid_cells, which compares three leakage states of each register at every corner with its own ngspice runs: met. The stack bench at two gmin values and the hand calculation of X belong to the standby study (work order step 4).
     - open
   * - R8
     - The standby budget of half cannot be met at ff_n40C_1v95, where GIDL carries almost all of the register's leakage.
     - medium
     - The half bound binds at tt_025C_1v80 and ss_100C_1v60; every corner states its channel, junction and GIDL parts.
     - standby study per corner with the three parts, and the wells-on-VL variant. Part: standby study.
     - open
   * - R9
     - A 2x pull-down moves the offset by about 0.9 sigma, and a 30-sample uniformity row misses it about half the time.
     - medium
     - The widened pull-down fault is caught by the study's uniformity test at 256 samples, bounds 0.41 to 0.59.
     - the widened pull-down fault on every CI run, and a unit test that the bounds at 256 samples exclude 0.22. Part: Monte Carlo study (work order step 3).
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
     - Include noise at EQ release in the flip rate, by repeated transient-noise runs or by combining a simulated noise figure with each sample's offset. The 5 % and 2 % limits stay.
     - reliability figure of the Monte Carlo study with noise, and a check of the noise figure against kT/C of the extracted node capacitance. Part: Monte Carlo study (work order step 3). Pending row review:noise_in_reliability.
     - open
   * - S2
     - No CLK pulse width or period limit reaches the block's timing analysis, so a short low phase lets the register load before the bitlines have developed.
     - high
     - Measure the least CLK low width, high width and period by correct reads, for each size and corner, and write them into Liberty and the Verilog specify block.
     - read-port characterisation and the arcs check of the macro's Liberty. Part: macro views (work order step 6). Pending row review:clk_width_and_period.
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
     - read bench with REN changing both ways just after the rising CLK edge. Part: control slice (work order step 5). Pending row review:ren_second_latch.
     - open

4. Findings while building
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
