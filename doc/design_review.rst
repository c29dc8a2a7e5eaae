Design review findings
======================

The bootstrapped path bootsw is the first cell of the SG13G2 chip that we built,
and this table tells what its design and benches carry from the reviews of the
plan. Two readings of the plan looked for faults before design work: the first by
three reviewers who had the requirements and the plan, the second by a reading of
the plan and the specification alone. We keep every finding here with the fix
that the design now carries, or the reason why there is none yet, and the test or
run that covers it. A finding whose part is not built yet names the work that
will cover it, and its case stands on signoff/pending until then. Two tables
hold what we found ourselves, while sizing bootsw and while repairing it after a
review of the landed cell.

Every figure names the run that gave it. Most come from
``signoff run signoff/sg13g2.toml`` at a named commit, on the R/C-extracted
cell. Sizes that no commit holds, and drives that the testbenches do not apply,
are repeated on the schematic by the review decks in tests/cases/review, which
signoff/review-sg13g2.toml runs beside the project's testbenches (see Review
decks at the end). Those runs are named as ``signoff sim`` commands at commit
091c164.

First review
------------

The failing cases give the reviewers' figures, from hand calculations and short
runs on the plan before any part existed (Design review of the plan, sections R1
to R9). No deck of the project repeats them.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - C_BB sized for 50 MHz at tt leaves the bandwidth at 36 to 44 MHz at
       ss_hot and up to 58.9 MHz at ff_cold, because MIM spread, the
       bootstrapped path's load on BB and the shortened conduction window were
       left out.
     - high
     - ``make size`` picked the narrowest M0 whose predicted ratio
       f_3dB(ff_cold)/f_3dB(ss_hot) is at most 1.29, with the MIM's corner
       spread from the characterisation tables (1.658 against 1.358 fF/um2 on
       SG13G2), and centres C_BB between ss_hot and ff_cold from the whole BB
       load. For SG13G2 that was M0 of 200 um at a predicted 1.290 and C_BB of
       11.5 pF. On SKY130 the MIM spread alone is 1.277, and no M0 up to
       805 um (2 ohm) reached 1.29. Since the plan gave C_BB a trim for the
       MIM's spread, M0 is sized by its own share of the ratio (J1), which
       gives 240 um on SG13G2 and 550 um on SKY130 at predicted ratios before
       the trim of 1.280 and 1.329 (pending row sizing:sky130:bw_ratio). The
       sizing takes the conduction window as a quarter of the period at
       every corner. Our estimate of the edges' shortening would take
       SG13G2's ratio to 1.385 (pending row sizing:sg13g2:bw_window).
     - tests/test_sizing.py (the predicted ratio at most 1.30 on fresh tables
       of each kit; SKY130 runs as a listed miss), tests/test_equations.py
       (C_BB centring against a hand calculation). To come: the bw testbench at ss_hot and
       ff_cold (pending row sg13g2:spec:bb_bandwidth and
       sizing:sg13g2:c_bb).
   * - R2
     - A 250 um M0 makes the gate edges 116 to 128 ps at ss_hot against 100 ps.
     - high
     - The sizing takes the edges as 2.2 times an Elmore constant of the
       tables' ss_hot on-resistances over CK's load and the gate node with its
       wiring, scaled by factors fitted to the extracted cell at 899f187 (1.72
       rise, 2.39 fall), and sizes the second inverter, M1 and M2 for 85 ps.
       The sized cell (M0 of 200 um) gives 88.5 ps rise and 86.6 ps fall at
       ss_hot after R/C extraction (``signoff run signoff/sg13g2.toml`` on the
       record of commit 57cb03c).
     - ``anapathsizer check specs/sg13g2.toml`` at commit 319e5dc
       (doc/check/sg13g2.md): predicted 84.2 and 86.1 ps against 88.5 and
       86.6 ps at ss_hot, within 5 %, and the edges testbench in every
       ``signoff run``.
   * - R3
     - IIP3 tones at f_LO + 20 and + 30 MHz put second-order products on both
       IM3 bins.
     - high
     - Tones at f_LO + 30 and + 40 MHz on the differential I output, each IM3
       bin input-referred through the response fitted to the two fundamentals
       of the same run (anapathsizer/measure/iip3.py). The idealised-driver
       study uses it. The iip3 testbench is not built yet.
     - tests/test_iip3.py (the cubic's IIP3 within 0.1 dB for any a2, a
       two-power slope of 3, the R3 tone plan refused), and the study
       (doc/studies/ideal_drivers.md). With ngspice's pulse sources and a
       fixed step at 250 points a cycle the study's IIP3 came out up to about
       10 dB wrong, so the study uses smooth clock edges and error-controlled
       steps, and the iip3 testbench must be held against a fine-step run
       before it is trusted (pending row sg13g2:spec:iip3_gain).
   * - R4
     - Twelve serial transients per corner on extracted front ends overrun
       the CI budget.
     - high
     - Every bootsw testbench runs ngspice with KLU, in its short form with a
       maximum step checked by halving at tt, and saves only what it
       measures. The stress testbench saves the terminal nets of every MOS,
       listed from the extracted netlist at run time. Each chip has a
       committed budget of 125 M planned device-points. The conventional
       optimum of the iip3 testbench is recorded at design time (not built
       yet).
     - tests/test_budget.py, which fails when a chip's plan passes its
       budget (24.4 M for the bootsw testbenches and their fault runs), and
       the CPU time of each CI stage, printed by .ci/run.
   * - R5
     - An M3 cut tenfold falls below the kit's smallest model width, so the
       planted fault crashes instead of failing, and the probed nets are not
       reachable under a layout fault.
     - medium
     - M3 is ten equal devices, each at least ten times the kit's smallest
       width (7.2 um in two fingers in the record of commit de4cf06), and the
       fault keeps one of them. G, BOOST, A, CK,
       CKB and CKA are labelled on metal in the top cell.
     - The faults check of ``signoff run``, which must report m3_width_cut
       caught by spec:cb_settle with a figure, and tests/test_faults.py, which
       applies each patch to a copy and holds every device to the model range.
   * - R6
     - The start-up bench passes by chance, and passes a POR that never
       releases.
     - medium
     - divider4 synchronises RSTN on CK2X, and the startup bench repeats the
       release at 8 phases and fails when no release is seen. Not built yet.
     - To come: the startup testbench at three corners and a case with PORN
       held low (pending row sg13g2:spec:divider_phase).
   * - R7
     - The spec reader accepted a zero bandwidth, non-positive or non-finite
       values, a vdd above the devices' rail and a trip window above the
       lowest supply.
     - medium
     - The reader refuses each, with one line naming the key, exit status 2
       and nothing written.
     - tests/test_spec.py, over one case file just past each refusal in
       tests/cases/spec and the accepted twins just inside.
   * - R8
     - Comparing the M3 residual within 20 % is a 3 % band on tau, and charge
       sharing scales the error by k each cycle.
     - medium
     - cbstep prints tau_ps fitted to e(2)/e(1) = k exp(-T_off/tau), after
       taking away the error that stays 12 cycles after the step, with
       k_share measured in the same run. Where e(2) is under 0.1 % of the
       step, tau is not printed and the line says why. The check compares
       tau, not the residual.
     - tests/test_measure.py and tests/test_equations.py on synthetic decays
       of known k and tau, which must come back within 1 %. The check at
       commit 319e5dc (doc/check/sg13g2.md) gives 82 ps from M3's linear
       on-resistance against 304 ps from cbstep at ss_hot, a miss that stands
       as pending row sizing:sg13g2:m3_tau. cbstep does not resolve tau at tt
       and ff_cold.
   * - R9
     - The worst stress rises with the gate's on level, and the iip3 two-tone
       drive lifts BB, which a single-tone stress bench would not see.
     - medium
     - The stress bench runs the VBB staircase and then the two tones at
       f_LO + 30 and + 40 MHz at -16 dBm each, and names the device and pair
       at its maximum. During the tones BB stays within 0.49 to 0.76 V, inside
       the staircase's 0.37 to 0.86 V at every corner (extracted stress runs
       of the CI run at commit 7445fa4, whose inputs equal 6854af2's).
     - The stress testbench at ff_cold after R/C extraction in
       ``signoff run signoff/sg13g2.toml``.

Second review
-------------

The second reading of the plan and the specification raised two cases, with
nothing simulated, so the figures of S1 are its hand estimates. We ran the
shortest simulation that shows each where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - S1
     - About 1 pF on the RF node carries charge from path to path and adds
       f_LO C_RF (1 + j) to each BB node, so the passband is centred about
       10 MHz below the LO. Tones above the LO alone then report a centred
       50 MHz while the lower edge is near 66 MHz.
     - high
     - Not built yet. The bw testbench must measure tones below f_LO too and
       report the edge further from 50 MHz, and M0 and C_BB must be sized with
       the RF-node capacitance and the frequency shift it causes.
     - To come with the frontend cell and the bw testbench (pending row
       sizing:sg13g2:bw_below_lo).
   * - S2
     - With a phase held high in reset, CK rises with VDD while C_B is
       uncharged, and the first fall drives BOOST towards 0 V or below while
       A rises, overstressing M3. The stress bench clocks bootsw
       continuously and never applies this state.
     - medium
     - divider4 holds P0 to P3 low throughout reset: RSTN clears the
       synchroniser and the run-enable latches at once, and the phase clocks
       force every phase low until the enables rise. The stress bench starts
       from a long CLK-low hold, with A and BOOST leaked down to VBB - 200 mV,
       and its max_v includes the first edges. After R/C extraction the
       phases follow the supply to 0.348 to 0.359 V while VDD ramps through
       about 0.5 V, where every gate of the divider is below threshold, and
       stay below 10 % of VDD from 0.67 to 0.73 V of VDD on (pending row
       layout:sg13g2:divider4_reset_ramp). By our estimate a bootstrapped
       node can reach about twice VDD there, 1.0 V, under the 1.32 V stress
       limit; no testbench applies this ramp to bootsw yet.
     - The divider testbench (reset_high_v, reset_hold_vdd_v, first_phase
       and phase_errors over 8 releases) at three corners after R/C
       extraction, in every ``signoff run`` through the stretch row
       divider_errors (commits 7b96f7c, e968934 and 76192ae; 4 releases
       since J5). The stress testbench
       at three corners after R/C extraction, from the hold.

For S2 the review deck phase_high holds CLK high for four LO periods from a
state in which BOOST, G and A have leaked to VBB (0.6 V), and then clocks the
schematic of bootsw. At tt the first fall takes BOOST to -0.30 V and puts
1.30 V on M3's gate-drain. At ff_cold M3 sees 1.33 V and MA2P's VDS reaches
1.34 V, both in the first fall
(``signoff sim signoff/review-sg13g2.toml phase_high --schematic --corner tt,ff_cold``
at 091c164). From the CLK-low hold of the stress testbench the
same schematic reaches 1.31 V at tt and 1.34 V at ff_cold, also on M3 in the
first on phase
(``signoff sim signoff/review-sg13g2.toml stress --schematic --corner tt,ff_cold``
at 091c164), and the extracted cell 1.302 V at ff_cold, on MA2P
(``signoff run signoff/sg13g2.toml`` at commit 8006a2d). With the present cell a
phase held high is about as hard on the devices as the hold. The divider rule
stands, and since the repairs of both kits the stress testbench also starts a
run from a CLK held high (H2 below).

Found while sizing bootsw
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - B1
     - After a long CLK-low hold A has leaked to VBBS and CKA sits at VDD, so
       the first CLK rise pulls A below VBBS just before CK lifts BOOST. With
       M4 of 8 um A goes 0.88 V below VBBS, and the gate-drain of M3 and M4
       sees 1.50 V at tt
       (``signoff sim signoff/review-sg13g2.toml m4_8um --schematic --corner tt``
       at 091c164).
     - high
     - M4 is 16 um, which pulls A back to VBBS sooner. In the same run the
       present cell reaches 1.31 V there, with A 0.81 V below VBBS. The first
       on phase after the hold still sets the largest stress of the schematic
       at every corner, on M3's gate-drain: 1.31 V at tt, 1.28 V at ss_hot and
       1.34 V at ff_cold, which is over the 1.32 V limit
       (``signoff sim signoff/review-sg13g2.toml stress --schematic --corner tt,ss_hot,ff_cold``
       at 091c164). The row is judged after R/C extraction,
       where the stress is 1.275 V at tt and 1.302 V at ff_cold
       (``signoff run signoff/sg13g2.toml`` at commit 8006a2d).
     - The stress testbench, which starts from the hold, at three corners
       after R/C extraction.
   * - B2
     - The 15 ps CLK edge of the benches coupled through the first inverter's
       gate-drain capacitance and lifted CKB above VDD. At ff_cold (1.26 V)
       CKB rises 64 mV above VDD on the schematic and MI1N's VDS reaches
       1.324 V, against 34 mV and 1.294 V behind the two kit inverters in the
       same run
       (``signoff sim signoff/review-sg13g2.toml ideal_clock --schematic --corner ff_cold``
       at 091c164). After extraction the ideal edge put
       1.305 V on MI1N against 1.32 V
       (``signoff run signoff/sg13g2.toml`` at commit 6854af2).
     - medium
     - The bootsw testbenches now drive CLK through two kit inverters (F4
       below), so the edge is one that a driver on the chip can make.
     - The stress testbench at ff_cold after R/C extraction (1.302 V, on the
       NOR's MA2P, ``signoff run signoff/sg13g2.toml`` at commit 8006a2d).
   * - B3
     - The switch is off through reset, so BB has no DC path and starts from
       0 V at power-up. The first edges after release then run with VBB near
       0 V, which no bootsw bench applies.
     - medium
     - Not simulated yet. It needs the chip's start-up with the POR.
     - To come with the startup testbench of the chip (pending row
       layout:sg13g2:chip).
   * - B4
     - With M3 at ten devices of 4 um, C_B settled within about one cycle at
       tt, and the fit of e(n+1)/e(n) = k exp(-T_off/tau) was undefined.
       Measured as cbstep does now, e(2) less its settled value is 0.028 mV,
       under 0.1 % of the step, so tau is not printed
       (``signoff sim signoff/review-sg13g2.toml cbstep_m3_4um --schematic --corner tt``
       at 091c164). Against its own level 40 cycles later, as
       cbstep measured then, the error also changed sign after one or two
       cycles. That measure was replaced (F1), so no deck repeats the sign
       change.
     - low
     - Measured against the level before the step plus the step (F1), the
       error settles to a value that stays, because C_B's shortfall at the
       end of the off phase grows with VBB. tau is now fitted to the first
       two cycles less that value.
     - Pending row sizing:sg13g2:m3_tau; tests/test_measure.py covers the
       fit, the cases with a wrong sign and the floor.
   * - B5
     - The path's DC current puts BB about a fifth below the RF source's DC
       level in the single-path benches, so a staircase on the source alone
       would not reach VBB + 200 mV at BB.
     - medium
     - The benches lifted the source's DC level by bb_droop from the sizing
       record, 0.25 since the charger grew (F2, B8); since H3 the lift is
       added per kit and trimmed by a first pass. vgs_on prints bb_dc_v,
       0.582 to 0.612 V against 0.6 V at the three corners after extraction,
       18 to 22 % below the 0.75 V source
       (``signoff run signoff/sg13g2.toml`` at commit 8006a2d).
     - The vgs_on testbench's bb_dc_v in every signoff run.

Review of the landed bootsw
---------------------------

One reviewer read the landed cell (as at commit 6854af2), its testbenches and
post scripts, and ran schematic testbenches at tt, ss_hot and ff_cold. A second
measured the cost of simulating the extracted cell. The failing cases give their
figures (Design review of the plan, section Review of the first landed cell).
Where a review deck repeats one on the schematic of the landed cell, that figure
follows it. The figures in the fix column come from the R/C-extracted cell in
``signoff run signoff/sg13g2.toml`` at commit 8006a2d unless another run is
named.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - F1
     - cb_settle compared C_B with its own level 40 cycles later, so a C_B
       that took 59.8 mV of a 100 mV step printed 0.031 %, like an untouched
       run. The post script that printed it was replaced at 8006a2d, so no
       deck repeats these figures.
     - high
     - err_pct is e(4) = v_cb(4) - (level before the step + step), with the
       level averaged over the 4 cycles before the step, and err_settled_pct
       gives e(12). After extraction cb_settle is 0.29, 0.78 and 0.17 % at
       tt, ss_hot and ff_cold.
     - tests/test_measure.py: synthetic cases in which C_B takes 60 % and
       97.5 % of the step (both fail) and 98.5 % (passes), and the extracted
       ss_hot waveform in tests/cases/cbstep edited so that C_B takes 60 % of
       the step (40.8 %, fails). The fault m3_width_cut is caught by
       cb_settle at 12.9 %.
   * - F2
     - C_A was driven from CKB, which rises one inverter delay before CK
       falls, so it pumped A while M4 still clamped A to VBBS. A rose only
       0.467 V above VBBS at ss_hot. On the landed cell's schematic today A's
       pump is 0.63 V at ss_hot and C_B ends its charge 33 mV short of VBBS
       (``signoff sim signoff/review-sg13g2.toml vgs_on_landed --schematic --corner ss_hot``
       at 091c164).
     - high
     - C_A's bottom plate (CKA) is driven by NOR(CLK, CK), which falls as
       soon as CLK rises and rises only after CK has fallen. A now rises 0.93
       to 0.98 V above VBBS, and C_B ends its charge at most 0.7 mV short of
       VBBS, over the three corners.
     - vgs_on prints a_pump_v and cb_short_mv at every corner, and the
       datasheet gives them. The stress testbench judges the NOR's four
       devices with the rest.
   * - F3
     - The record's on-resistance basis (887 ohm um at VGS 1.0 V, VSB 0) was
       36 % below a DC run at the operating point, and Ron moved +-11 % over
       the VBB staircase while vgs_on reported 1.6 %. The landed cell's
       schematic today gives 13.1 % and 1.6 % at ss_hot (vgs_on_landed, the
       run named in F2).
     - medium
     - vgs_on prints ron_lo_ohm, ron_mid_ohm, ron_hi_ohm and ron_dev_pct
       from M0's current through the 50 ohm source and its VDS, read in the
       third quarter of each on phase. The record's comment now gives both
       bases. After extraction Ron at bias is 6.4, 7.9 and 5.5 ohm and moves
       10.5, 13.8 and 9.7 % at tt, ss_hot and ff_cold. The equation belongs
       to the characterisation step.
     - test_vgs_on_ron_against_a_dc_run in tests/test_measure.py runs a lone
       250 um switch in the way of vgs_on and compares ron_mid_ohm with a DC
       operating point of the same device at the same VGS and VSB (4.43
       against 4.28 ohm, 3.4 % apart, where the test allows 10 %).
   * - F4
     - The stress margin at ff_cold came from the bench's ideal 15 ps CLK
       edge kicking MI1N's drain.
     - medium
     - Every bootsw testbench drives CLK through two kit inverters of 10/4
       and 60/24 um (p/n), benches/sg13g2/clock.spice, the output stage we
       expect divider4 to have. CLK's 10-90 % edges are 42 to 69 ps over the
       corners. The stress row still covers every device of the cell and
       is 1.302 V at ff_cold.
     - edges prints clk_rise_ps and clk_fall_ps, and the datasheet gives
       them. divider4 drives each phase through this stage
       (test_divider_output_stage_is_the_lo_driver in tests/test_sizing.py);
       its extracted phases have slower edges, which pending row
       layout:sg13g2:divider4_duty holds.
   * - F5
     - The four testbenches and the fault run cost about 73 M device-points
       by the reviewer's count, and the stress bench wrote every vector,
       about 430 MB per corner by the note in that testbench at 6854af2.
     - high
     - KLU in [spice]; short forms (edges 16 ns, cbstep 21 ns, vgs_on
       60.5 ns in steps of 20 cycles, stress 102 ns with the two tones
       cresting together 25 ns after they start); maximum steps of 10 ps
       (cbstep 5 ps) from a halving check at tt; stress saves only the MOS
       terminal nets. The plan is 24.4 M device-points, and
       ``signoff run signoff/sg13g2.toml`` took 618 s of CPU at 8006a2d
       against 1951 s in a run before the repair on the same machine. That
       run's log is not kept in the project, and its commit (5856288) is
       inferred from the log's time only.
     - tests/test_budget.py and tests/test_stress_run.py. The table in the
       README gives the cost of each testbench.

Found while repairing bootsw
----------------------------

The states of B6 to B10 existed on the working tree while it was being sized,
before commit 8006a2d, and no commit holds them. Each is repeated on the
schematic by a review deck with the one size or drive of that step, or by the
project's vgs_on deck read the way the post script read it then. The rest of
the cell and the testbenches have moved on since, so these figures differ from
the ones we saw at the time. Figures named with a commit come from the
``signoff run`` or CI run of that commit.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - B6
     - With the NOR, CK's fall drags BOOST down, BOOST drags A through M3's
       and M4's gate capacitance, and C_A passes A's dip on to CKA, which
       only MA2N holds at that moment. With MA2N at 4 um CKA dips to
       -0.18 V while PA sits at VDD, and MA2P's VDS reaches 1.370 V at
       ff_cold on the schematic
       (``signoff sim signoff/review-sg13g2.toml ma2n_4um --schematic --corner ff_cold``
       at 091c164).
     - high
     - MA2N is 16 um, which holds CKA better through the edge. In the same
       run the present cell's CKA dips to -0.13 V and MA2P's VDS is 1.324 V,
       still just over the limit on the schematic. After R/C extraction the
       stress at ff_cold is 1.302 V, on MA2P
       (``signoff run signoff/sg13g2.toml`` at commit 8006a2d). Putting the
       CK-gated pmos at VDD instead is worse: PA then floats while both pmos
       are off, and CK's rise kicks it to 1.45 V at tt, against 1.25 V in
       the present order
       (``signoff sim signoff/review-sg13g2.toml pmos_swap --schematic --corner tt``
       at 091c164).
     - The stress testbench at ff_cold after R/C extraction.
   * - B7
     - A testbench driver with a 16/6 um first stage kicked CLK above VDD at
       the start of each fall, through its output stage's gate-drain
       capacitance. At ff_cold CLK overshoots VDD by 60 mV and MI1N's VGS
       reaches 1.320 V
       (``signoff sim signoff/review-sg13g2.toml driver_16um --schematic --corner ff_cold``
       at 091c164).
     - medium
     - The first stage is 10/4 um, a taper of about six into the 60/24 um
       output stage. In the same run CLK then overshoots by 41 mV and MI1N's
       VGS is 1.301 V, and the stress testbench's largest figure on the
       schematic is on M3, not on the driver's load (B1). divider4 must keep
       this stage or the testbenches must follow its own.
     - The stress testbench at ff_cold; divider4 keeps this stage
       (test_divider_output_stage_is_the_lo_driver in tests/test_sizing.py).
   * - B8
     - With M3 at ten devices of 4 um, the R/C-extracted layout of that step
       only just met the 2 % limit of cb_settle at ss_hot. No commit holds
       that layout, so its figure is left out. On the schematic cb_settle is
       0.53 % at ss_hot with 4 um devices against 0.28 % with the present
       8 um ones. The charger left C_B short of VBBS by an amount that grew
       with VBB, because M3's threshold rises with its source voltage.
       Devices of 8 um settle faster, but their gate capacitance lowers A's
       pump: with C_A at its earlier 16 x 16 um it is 0.87 V at ss_hot,
       against 1.03 V with 4 um devices, and cb_settle is 0.48 %
       (``signoff sim signoff/review-sg13g2.toml cbstep_m3_4um vgs_on_m3_4um cbstep_ca_16um vgs_on_ca_16um cbstep --schematic --corner ss_hot``
       at 091c164).
     - high
     - M3 is ten devices of 8 um, C_A is 20 x 20 um and the NOR's pmos are
       48 um each. This brings A's pump back to 0.93 V and cb_settle to
       0.78 % at ss_hot after extraction
       (``signoff run signoff/sg13g2.toml`` at commit 8006a2d), and to 0.96 V
       and 0.28 % on the schematic
       (``signoff sim signoff/review-sg13g2.toml vgs_on cbstep --schematic --corner ss_hot``
       at 091c164). The cell outline grew from 79.46 x
       81.47 um (6474 um2, the LEF at 6854af2) to 100.82 x 81.47 um
       (8214 um2, bootsw.area_um2 of the signoff run at 8006a2d).
     - cbstep at three corners after R/C extraction.
   * - B9
     - Ron read over the last quarter of the on phase took in the start of
       the gate's fall. At tt on the schematic that window gives 0.25, 1.7
       and 2.8 ohm over the VBB staircase, against 4.0, 4.4 and 5.0 ohm in
       the third quarter
       (``signoff sim signoff/review-sg13g2.toml windows --schematic --corner tt``
       at 091c164).
     - medium
     - Ron is read in the third quarter, where the gate has settled.
     - The DC comparison of F3.
   * - B10
     - C_B sampled at CK's 10 % crossing took in the charge sharing that
       starts with the CK edge, and that part depends on VBB. At ss_hot on
       the schematic that reading gives a shortfall of 9.5 mV, against
       -1.9 mV where M3 turns off
       (``signoff sim signoff/review-sg13g2.toml windows --schematic --corner ss_hot``
       at 091c164).
     - medium
     - vgs_on and cbstep sample C_B where A falls through half its pump
       height and M3 turns off, before CK rises.
     - tests/test_measure.py (synthetic A and BOOST with known shortfalls,
       and a charger gate that is never pumped or never falls, which must
       fail).
   * - B11
     - The extracted cell reaches 6.4 ohm at tt, not the 4 ohm that the plan
       gives for the bandwidth window over corners, and VGS_on is 0.87 V at
       tt (``signoff run signoff/sg13g2.toml`` at commit 8006a2d). The
       schematic gives 4.4 ohm and 0.93 V
       (``signoff sim signoff/review-sg13g2.toml vgs_on --schematic --corner tt``
       at 091c164). The difference is the wiring on BOOST and
       G, part of the 690 fF of wiring that the extracted cell carries in all
       (bootsw.wiring_fF of the signoff run at 8006a2d).
     - high
     - Not fixed here. The front end's bandwidth sizing must start from the
       extracted figure.
     - Pending row sizing:sg13g2:bw_below_lo.
   * - B12
     - A .ci/run of commit a7cd0e7 failed in the faults check. The kit's
       PCell library writes each preprocessed module to a fixed name in the
       temporary folder and deletes it after import, and signoff builds the
       two layout faults side by side, so one KLayout process lost its file
       (FileNotFoundError on bondpad_code_pre.py). Earlier runs passed by
       chance.
     - medium
     - The layout runner gives each KLayout process a temporary folder of
       its own through TMPDIR.
     - tests/test_layout_sg13g2.py, which holds two generator runs to two
       separate folders, and the faults check of CI.

Found while sizing from the equations
-------------------------------------

The sizing step replaced the hand-sized record of commit 8006a2d. Its figures come
from ``signoff run signoff/sg13g2.toml`` on the records named, after R/C
extraction, and from ``anapathsizer check specs/sg13g2.toml`` at commit 2170c30.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - E1
     - The first sized record (tests/cases/review/sizing_first_pass.json:
       M0 of 280 um, M3 sized for T_off / 8, A pumped to 0.82 VDD) left
       cb_settle at 1.915 % at ss_hot against 2 %, with A only 0.904 V above
       VBBS, and BB at 0.534 to 0.570 V under a lift of 22 %.
     - high
     - VGS_on's deviation is held to 35 % of its limit, which raises C_B's
       share k and lets M0 shrink to 200 um for the same ratio. M3 is sized
       for T_off / 10, A is pumped to 0.85 VDD, and the lift of the source is
       scaled by 0.78 from the two runs. The record of commit de4cf06 gives
       cb_settle 1.007 % at ss_hot and BB at 0.576 to 0.601 V.
     - cbstep and vgs_on in every ``signoff run``; bb_level in the check.
   * - E2
     - The plan's edge equation with the tables' linear on-resistances gave
       about half the extracted edges, and with each device's saturation
       current about twice, so neither can size the drivers.
     - high
     - The edges are an Elmore constant over CK's own load and the gate node,
       scaled by factors fitted to the extracted cell at 899f187. On the
       resized cell the check finds them within 16 % at every corner and 5 %
       at ss_hot.
     - The check's gate_rise and gate_fall rows (doc/check/sg13g2.md).
   * - E3
     - The extracted on-resistance of M0 in vgs_on is 25 and 29 % above the
       tables' at tt and ff_cold (7.7 against 5.8 ohm at tt), from the wiring
       of the drain and source straps, and its corner spread is smaller than
       the tables' (9.4/6.6 against 7.6/4.7 ohm).
     - medium
     - Not fixed. The bandwidth ratio of the sizing rests on the tables'
       spread, so it is pessimistic on the spread and optimistic on the level.
     - Pending row sizing:sg13g2:ron_extracted, written by the check.
   * - E4
     - tau from M3's linear on-resistance is 84 ps at ss_hot against 328 ps
       fitted by cbstep, because the fit takes in the pump's rise and fall
       within the off phase.
     - medium
     - Not fixed. M3's size rests on the rule of E1, which the cbstep row
       checks.
     - Pending row sizing:sg13g2:m3_tau, written by the check.

Found while bringing up the SKY130 bootsw
-----------------------------------------

The SKY130 bootsw is sized by the same equations (M0 of 810 um, because its
bandwidth ratio stays above 1.29 up to 2 ohm). Its figures come from
``signoff sim signoff/sky130.toml stress --schematic --corner ff_cold`` on the
records kept in tests/cases/review, and from ``signoff run signoff/sky130.toml``
on the record of commit 57cb03c after R/C extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - K1
     - After the CLK-low hold, CKA falls with CLK about 100 ps before CK rises,
       and pulls A, which had leaked to VBBS, to -0.31 V, where its junction
       holds it. CK then lifts BOOST to 2.2 V while M4 has only brought A back
       to 0.16 V, which put 2.077 V on M3's gate-drain at ff_cold against
       1.98 V (tests/cases/review/sky130_m4_quarter.json, M4 of 23.5 um).
     - high
     - M4's time constant is 0.3 of the edge limit instead of a quarter of
       the on phase (51.7 um on SKY130, 44.1 um on SG13G2).
     - The stress testbench, which starts from the hold, at three corners
       after extraction.
   * - K2
     - With that M4, M3's gate-source reached 1.977 V at ff_cold
       (tests/cases/review/sky130_pump_085.json). A is clamped to VBBS in the on
       phase, and BB sags 0.3 V in each off phase because C_BB (6.7 pF) is
       smaller than C_B (10.4 pF), so the sag adds to the pump.
     - high
     - The pump is held so that it and the predicted sag stay within 0.9 of
       the stress limit at ff_cold (0.67 VDD on SKY130; SG13G2 keeps 0.85).
       After extraction the stress row is 1.951 V at ff_cold.
     - The stress testbench after extraction.
   * - K3
     - After extraction M0 reaches 6.2 ohm at tt in vgs_on against 1.8 ohm on
       the schematic, so the straps of the 810 um switch add most of its
       resistance, and the bandwidth sizing does not see them.
     - high
     - M0's RF and BB straps now run on met3 and met4 sheets over the
       fingers, with a via2 column on every strip, and the RF pin is taller.
       vgs_on reads 2.84 ohm at tt after extraction (4.03 at ss_hot, 1.98 at
       ff_cold) in ``signoff run signoff/sky130.toml`` of commit 5374c5e, and
       every bootsw row still passes. About 0.42 ohm of the rest is the
       single licon column of each 5 um finger.
     - ron_extracted in doc/check/sky130.md. With the 10 um fingers of J1
       the extracted Ron is 2.90 ohm at tt against 2.62 ohm from the tables
       (``anapathsizer check specs/sky130.toml`` at commit 801805f), so the
       pending row layout:sky130:m0_straps is gone, and only ff_cold's
       1.79 against 1.41 ohm stays on the list.
   * - K4
     - cbstep at its first maximum step of 2.5 ps cost 69 M of SKY130's 125 M
       planned device-points, because err_pct of about 0.07 % moved 4 to 8 %
       at each halving above 5 ps.
     - medium
     - The step is 10 ps. Halving it at tt moved err_pct from 0.0866 to
       0.0861 % (0.6 %), and the plan is 63 M.
     - tests/test_budget.py.

Found while building divider4
-----------------------------

divider4 was drawn first with latches whose keeper fed W, an inverter after
Y, back to X through a pass gate, and with a divide-by-2 reset through the
NORs of its latches (commit 1293a75). The rows below are what the divider
testbench found on that cell and on the two that followed it. No commit holds
those two: their figures come from the divider testbench's deck, run with
ngspice with the inner nets saved, on the extractions that
``signoff run signoff/sg13g2.toml --only drc,lvs,pex`` made of them. The
figures of the cell as committed come from ``signoff run signoff/sg13g2.toml``
at commits 7b96f7c, e968934 and 76192ae (the last two with D5's changes), on
the R/C-extracted layout. In each every phase is low in reset, the
first pulse is on P0 and no pulse is missing or out of order after any of the
eight releases at tt, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D1
     - After C-only extraction at ss_hot the synchroniser lost a cycle and
       the RE latch hung between 0.4 and 0.6 V (``signoff sim`` of the
       divider testbench at commit 1293a75). A latch's loop ran through three
       gates, X to Y to W, and W had not yet changed when the latch closed,
       so the feedback gate pulled X back.
     - high
     - Every latch now holds X from Y through a keeper of its own, which
       no far load slows (L10), so only the pass gate and one NOR, NAND or
       inverter lie between D and Y. The synchroniser passes Y to the next
       latch and alternates latches reset to Y low (NOR with RST) and to Y
       high (NAND with RSB), so that the release changes every stage.
     - The divider testbench at three corners (phase_errors and first_phase,
       printed by the stretch row divider_errors in every ``signoff run``);
       test_the_release_changes_every_synchroniser_stage and
       test_synchroniser_latches_alternate_their_clock in tests/test_sizing.py.
   * - D2
     - The drawn wiring about doubled each latch's delay: the synchroniser's
       nets carry 10 to 20 fF of wire each and CK and CKB about 65 fF, where
       the schematic has 2 to 4 fF of gates on a latch node (the C-only
       extraction of the first clocked-keeper cell). At ss_hot its
       synchroniser latches settled 213 to 271 ps after opening, against the
       250 ps half period, and S4 lost a cycle.
     - high
     - The synchroniser's latches are 2 um, their pass gates 1 um, RE's and
       RO's pass gates 1.5 um, and the CK, CKB, RST and RSB drivers 6 um
       (nmos widths). On that cell's C-only extraction every synchroniser
       latch after S1, which samples the asynchronous release, then settled
       85 to 159 ps before it closed at ss_hot.
     - The divider testbench at three corners after R/C extraction.
   * - D3
     - On the R/C extraction of that cell (with D4's shunt) the divide-by-2
       missed toggles at ss_hot and P0 pulsed twice in some LO periods: its
       loop of five gates, DA's pass gate, NOR and output inverter and DB's
       pass gate and NOR, took about 530 ps of the 500 ps CK period, with 30
       and 34 fF of wire on DAY and DBY, which also ran to the phase NORs.
     - high
     - The divide-by-2 has no reset of its own. DG = NAND(DAY, ROY) holds
       DB's D high until RO rises, which sets DBY low within a CK period,
       so P0 is the first phase that GE lets through wherever DA and DB
       started. DAY and DBY stay inside the divider; each latch drives the
       phase NORs from two output inverters, W = not Y and V = not W. On the
       next R/C extraction the loop took about 400 ps at ss_hot.
     - test_the_first_phase_is_p0_from_any_divider_state in
       tests/test_sizing.py (a logic model of the sizing tables from each of
       the four starting states); the divider testbench at three corners.
   * - D4
     - On the R/C extraction ngspice needed about 30 Newton iterations a
       time step, and one release of the divider testbench ran over 8
       minutes without ending. The extraction joins pieces of the rails
       through resistors of up to 30 Gohm.
     - medium
     - The divider testbench sets ``.option rshunt=1e9``, a 1 Gohm shunt on
       every node; one release then ran in 24 s. On the C-only extraction at
       tt every figure moved by 0.02 % or less with the shunt.
     - The divider testbench after R/C extraction; the comparison is in the
       testbench's comment.
   * - D5
     - P0 came out the narrowest phase at every corner, 14.3 % at ss_hot on
       the schematic of the first cell: DBY selected P0 while DA's pass
       gate, open in the same half period, loaded it.
     - medium
     - P0's select is now DB's V, an inverter away from the latch. On the
       schematic the phases are 21.1 to 21.9 % wide at ss_hot. The phase
       NORs' pull-ups, widened by 1.5 for their stack, then bring the
       extracted phases to 23.2 to 25.5 % over the corners (signoff run of
       commit e968934). P0 and P3, whose NORs sit at the ends of the row,
       were the narrowest, and with DA's and DB's second output inverters
       doubled the phases are 23.9 to 25.3 % (signoff run of commit
       76192ae).
     - The divider testbench's duty_min_pct and duty_max_pct; pending row
       layout:sg13g2:divider4_duty holds what is still short of 25 %.

Review of the C_BB trim and the budgets
---------------------------------------

The plan gained a C_BB trim, generators chosen by kit and a budget in CPU
seconds, and one reviewer worked cases through the change (Design review
of the plan, section "Review of the C_BB trim and the budgets"). The trim's
findings (G2, G3, G4 and G6) wait for the front end that carries it. These two
are covered now.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - G1
     - The front end does not fit the budget: about 1,100 devices and 7,500
       wire resistors, 13 M device-points a 120 ns run, 200 M or more for the
       15 front-end runs of a chip, at 47 to 50 us a device-point.
     - high
     - benches/budget.toml records each cell's measured CPU per
       device-point with the run that measured it, and the plan of each
       chip is held in CPU seconds (at most 3250 s) as well as in
       device-points. The front end's own runs are not planned yet, because
       it is not built.
     - tests/test_budget.py (a plan just past either limit, a cell with no
       measured cost, a cost that is no positive number), and
       ``python3 -m anapathsizer.budget CHIP``.
   * - G5
     - A new chip gets the reference chip's corners but not its own rows:
       SG13G2 at a 2 GHz LO and 20 MHz would be judged against 100 ps edges
       and 42.5 to 57.5 MHz.
     - medium
     - ``anapathsizer size`` writes signoff/CHIP.limits.toml for a chip that
       has none: the kit's corners at the chip's supply +-5 %, and the rows
       in the chip's own terms (edges at 10 % of its LO period, bandwidth
       within +-15 % of its request, stress at the kit's rail plus 10 %, the
       POR window of its spec). The file says that it is derived and not
       locked, and the sizing's first line names the file that it used.
       After the record, a sign-off configuration of the chip's cells is
       written where there is none. No testbench is derived yet, so the
       rows that need one fail for want of it (pending row
       sizing:derived:benches).
     - tests/test_limits.py (each reference spec derives its locked corners
       and rows exactly; the cases newsg, SG13G2 at 1.5 GHz and 60 MHz, and
       newsky, SKY130 at 400 MHz and 30 MHz, get rows that follow their
       specs; a reference chip's limits are never rewritten; a kit with no
       reference corners fails with one line).

Review of the landed cells on both kits
---------------------------------------

One reviewer read bootsw on both kits, divider4, their testbenches and post
scripts, and reran edges and the phase_high review deck on the extracted cells
(Design review of the plan, section "Review of the landed cells on both
kits", with its figures). The figures of the repaired cells below come from
``signoff run signoff/sg13g2.toml`` and ``signoff run signoff/sky130.toml`` at
commit fae966c, on the R/C-extracted layout, where every bootsw row is met at
the three corners and both planted bootsw faults are caught.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - H1
     - The edges testbench read G's high level as the mean of the last
       quarter of the on phase, which ends at CK's fall while M1 already
       pulls G down. At ss_hot the table gave 1.42 V against a plateau near
       1.56 V on SG13G2. Read against the third quarter, the cells of commit
       32d045e give 105.1 and 103.4 ps at ss_hot on SG13G2 and a rise of
       209.6 ps on SKY130, so both rows failed there.
     - high
     - edges.py reads G's high and low levels, and vgs_on.py reads VGS_on,
       over the third quarter of each phase, and both fail with a line when
       G moves by more than 10 % of its swing over that window. The edge
       factors of the sizing were fitted again per kit at ss_hot (J2), and
       SG13G2's first inverter now drives the second at a taper of 2. After
       extraction gate_rise and gate_fall are 92.6 and 88.9 ps at ss_hot on
       SG13G2 and 172.8 and 164.6 ps on SKY130.
     - tests/test_measure.py (a gate that starts to fall 40 ps before CK's
       mid level, a gate whose ramp reaches 13.0 and 7.4 % of its swing into
       the third quarter), and edges at three corners in every
       ``signoff run``.
   * - H2
     - A stopped LO holds one path's CLK high, a state that no testbench
       applied. phase_high on the extracted SG13G2 cell at ff_cold gave
       1.319 V on MA2P, and 1.323 V from a BOOST estimated 0.3 V lower.
     - high
     - The stress command runs a second deck, benches/CHIP/hold.sp, from the
       DC operating point with CLK held high, where every floating node sits
       where the devices' leakage leaves it, and then clocks twelve cycles.
       max_v is the worse of the two decks, and hold_max_v is printed apart.
       The hold gives 1.314 V at ff_cold on SG13G2 (MA2P's VDS in the first
       fall of CLK, against 1.32 V) and 1.950 V on SKY130 (MA2P's VGS,
       against 1.98 V). At tt and ss_hot it is 1.269 and 1.219 V on SG13G2
       and 1.941 and 1.938 V on SKY130 (M4's VDS).
     - The stress row at three corners in every ``signoff run``;
       tests/test_stress_run.py (two decks in either order, two decks of one
       name, a garbled command line).
   * - H3
     - The SKY130 testbenches put BB at 0.797 to 0.805 V against 0.9 V,
       because the lift factor was fitted on SG13G2, and the proportional
       lift made the staircase about +-236 mV.
     - high
     - The lift is added to each level and grows with it by a share per volt
       (bias.bb_lift and bb_lift_slope of the record, each kit's factor and
       slope fitted to BB's level in vgs_on at tt). That alone left SG13G2's
       BB 2.7 to 4.4 % low at ss_hot (J3), so vgs_on and edges run a first
       pass at twice the maximum step, measure BB's error over the last 8
       cycles of each level and trim the lift by it. vgs_on fails when BB is
       more than 2 % off any level of the staircase and edges when it is off
       VBB by more. BB sits at 0.595 to 0.604 V at bias on SG13G2 and 0.899
       to 0.901 V on SKY130, and the datasheets print the measured level.
     - tests/test_measure.py (BB 2.1 % and 1.9 % off in each direction and
       step, and a deck without a plain vbb), and vgs_on and edges in every
       ``signoff run``.

Found while repairing both kits
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - J1
     - SKY130's M0 was the widest that the search draws (810 um), because the
       MIM's corner spread alone (1.277) left no room under a ratio of 1.29.
       bootsw then had 653 extracted devices and its testbenches a plan of
       63 M device-points.
     - high
     - C_BB's trim takes up the MIM's spread, so M0 is sized by its own share
       of the ratio: the narrowest width whose (R_S + Ron(ss_hot)) /
       (R_S + Ron(ff_cold)) is at most 1.05. With one trim step (1.04) that
       leaves 1.353 / (1.04 x 1.05) = 1.239 for the conduction window and
       the duty, the top of the non-MIM spread that E1 measured. M0 comes
       to 550 um on SKY130 and 240 um on SG13G2. SKY130 draws fingers of
       10 um and is characterised at that width. Each finger is contacted at
       both ends, so its poly adds about 48 ohm/sq x (10 / 0.15) / 12 =
       270 ohm, 4.9 ohm over M0's 55 fingers and about 4 ps with its 0.83 pF
       of gate, against 1.2 ohm and 1 ps at 5 um fingers (an estimate: neither
       the models nor the extraction carry gate resistance). The cell has 202
       extracted devices and the SKY130 plan is 23.9 M device-points.
     - tests/test_sizing.py (M0 is the narrowest that meets its share, the
       share taken ss_hot over ff_cold in both orders), tests/test_budget.py,
       and every bootsw row in ``signoff run signoff/sky130.toml``.
   * - J2
     - With the third-quarter levels, sizing SG13G2's second inverter, M1
       and M2 for 85 ps left the gate edges at 101.9 and 99.2 ps at ss_hot
       after extraction. CKB's own edge was 133 to 151 ps, so the first
       inverter, not the sized devices, set them.
     - high
     - The first inverter's taper is the kit's own, 2 on SG13G2 (4.67 on
       SKY130). Tried at ss_hot after extraction: a taper of 3 gave 95.5
       and 92.4 ps, 2 gave 92.0 and 88.6 ps, an LO driver 1.5 times wider
       in the testbench gave 94.9 and 92.1 ps at a taper of 3, and factors
       fitted again at a taper of 2 (larger drivers, 9 % more supply
       current) 90.4 and 88.7 ps. The edge factors are those fitted at a
       taper of 4.67 (2.14 and 2.94 on SG13G2, 1.69 and 2.14 on SKY130), so
       the sizing predicts 85.3 ps at ss_hot where the cell reaches 92.6 and
       88.9 ps.
     - edges at ss_hot in every ``signoff run``; the gate edges in
       ``anapathsizer check``.
   * - J3
     - With the lift fitted at tt, SG13G2's BB ended the staircase's steps
       2.7, 3.7 and 4.4 % low at ss_hot and 1.1 to 1.6 % high at ff_cold,
       because the drop across the source grows with the shorter conduction
       window and the higher Ron at ss_hot. A servo that held BB while it
       trimmed the source was tried first. Held stiffly, BB fell 50 mV in
       the eight cycles after it was let go at tt, because the hold had
       taken away BB's LO ripple, and held softly it wound the trim up while
       BB followed each step.
     - medium
     - The first pass described under H3. Its trims, printed as
       trim_lo_v, trim_mid_v and trim_hi_v, are the open-loop error that the
       stress testbench keeps, since it runs the same lift without a first
       pass: 10.5, 21.9 and 35.5 mV at ss_hot and -1.6 to -13.8 mV at
       ff_cold on SG13G2, under 8 mV on SKY130.
     - vgs_on in every ``signoff run``.
   * - J4
     - At a taper of 2 SG13G2's CLK lead to the cell's edge came within
       0.2 um of the pmos buses above it (M2.b), and with 10 um fingers
       SKY130's BB sheet over M0 held under a tenth of the switch.
     - medium
     - The CLK lead sits 1 um above the CK stack or lower, clear of the
       buses by the wide-metal space, and the generator fails with a line
       where no room is left. SKY130's BB sheet ends a fifth of a finger
       above the diffusion, 1 um as before at 5 um fingers.
     - drc and lvs of both chips in every ``signoff run``;
       tests/test_layout_sky130.py.
   * - J5
     - In the CI run of commit ea4b635 the divider testbench had not
       finished its eight releases after 10 minutes at tt, with the other
       testbenches sharing the machine, and the stretch row let its figures
       go missing. Its loads were also still bootsw's first stage as sized
       before J2 (16.8 and 45 um, against 61.1 and 165 um now).
     - medium
     - The testbench releases RSTN at four points a quarter of a CK2X period
       apart (the chip's startup testbench is to cover the releases in
       full), loads each phase with the present first stage, which a test
       holds to the record, and may run 20 minutes. Each testbench's
       ``minutes`` is at least three times its run in that CI run. With the
       larger load divider4's phases are 21.6 to 23.5 % wide at ss_hot and
       their edges up to 164 ps, against 23.9 to 25.2 % and 95 ps before,
       still with no phase error (pending row layout:sg13g2:divider4_duty):
       divider4's output stage, the LO driver of the bootsw testbenches, is
       now small for the first stage that J2 asks of bootsw.
     - The divider testbench at three corners in every
       ``signoff run signoff/sg13g2.toml``;
       test_the_testbench_loads_each_phase_with_bootsw_first_stage in
       tests/test_divider.py.

Review of the frontend plan
---------------------------

Before drawing the frontend we gave its plan to one more reviewer, with the
specification alone: the eight half paths A B C D over D C B A, each a whole
half-size bootsw with its own bootstrap loop, a C_BB array with a dummy ring,
and straps from our grid router. The reviewer worked each case at its worst
corner on the schematic with the review decks fe_bandwidth (four bootsw on
divider4's phases, eight tones on both sides of the LO, with strap elements
set through ``--at crf, rbb, rck, cck``), fe_bandwidth_lodrive (the same on
the bootsw testbenches' LO driver) and fe_bb_strap (the stress drive with a
resistor between BB and C_BB), each run as
``signoff sim signoff/review-sg13g2.toml DECK --schematic --corner C`` at
commit 6395936's design. Figures without such a run are the reviewer's
estimates and are marked so. None of these cases is covered yet: each names
the pending row that holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - E1
     - With the record's 11.4 pF C_BB and no wiring, the front end's
       baseband edges are 31.9 and 30.7 MHz at ss_hot, 41.1 and 39.8 MHz at
       tt and 47.7 and 46.6 MHz at ff_cold (above and below the LO), so
       bb_bandwidth fails at ss_hot and tt. The ff_cold to ss_hot ratio is
       1.51 on divider4's phases and 1.39 on the testbench driver's, where
       the row allows 1.353, so no single C_BB centres it. The sizing takes
       a quarter-period window at every corner and overestimates the
       ss_hot edge by about 37 %.
     - high
     - M0 and C_BB must be sized from a simulated front end, divider4's
       phases must come to 25 % within about 0.5 % at every corner, and the
       MIM's corner spread (1.358 to 1.658 fF/um2) must be taken up, for
       example by a C_BB trim, before C_BB is drawn.
     - Pending rows sizing:sg13g2:bw_window and sizing:sg13g2:bw_divider,
       until the bw testbench measures the extracted front end.
   * - E2
     - Router tracks are single 0.2 um lines, 0.44 ohm/um with a 2 ohm via
       at each turn. BB branches of 100 to 330 um to a separate C_BB array
       give 22 to 73 ohm a path (estimate), against R_S + Ron of about
       60 ohm. With rbb = 50 ohm, a 62 ohm, 90 fF phase branch and 0.5 pF on
       RF the edges at ss_hot fall to 17.2 and 16.0 MHz, and with rbb =
       50 ohm stress.max_v reaches 1.377 V at ff_cold, against 1.328 V
       without it (fe_bb_strap), because C_B's refill current flows through
       the strap.
     - high
     - RF and BB are drawn as sheets with via arrays by the generator, equal
       for all eight branches and within about 0.5 ohm a path; the router
       draws only the phases and the supplies.
     - Pending row layout:sg13g2:frontend; a strap resistance per path
       printed from the extraction and fe_bb_strap at ff_cold with it.
   * - E3
     - bootsw's CLK also drives the charge pump's NOR, so a phase carries
       135 um of gate, where the divider testbench loads it with the
       first LO-buffer stage's 62 um. A 62 ohm, 90 fF phase branch moves
       P0's edges at ss_hot from 50.7 and 52.3 ps to 69.8 and 78.8 ps and
       the gate's rise from 66.9 to 70.5 ps. Matched only within a path,
       paths A and D lag B and C by about 6 ps (estimate).
     - medium
     - The divider testbench takes two half-path CLK loads behind the
       extracted branch, the phase branches are kept to about 20 ohm, and
       their delay is matched across all four phases.
     - Pending row layout:sg13g2:divider4_duty; fe_bandwidth's
       gate_rise_ps, clk0_rise_ps and image_10mhz_db on the extracted
       frontend.
   * - E4
     - 0.5 pF on RF moves the passband centre by 1.5 to 4.5 MHz a pF
       (from +0.59 to -0.17 MHz at ss_hot and from +0.57 to -1.30 MHz at
       ff_cold), less than S1's estimate, because the source recharges RF
       between the phases. The halves and their tree add about 0.4 to
       0.6 pF (estimate).
     - medium
     - C_RF goes into the sizing as a simulated figure, traded against the
       RF sheet's width.
     - Pending row sizing:sg13g2:bw_below_lo.
   * - E5
     - 11.4 pF needs two MIM units a path, since the kit allows at most
       5625 um2 a device. A centroid array with a dummy ring is about
       380 x 250 um (estimate), three times the halves, and forces E2's
       long BB straps, while its matching gain (0.012 % a path) is
       negligible against the row's window.
     - medium
     - One C_BB unit is placed beside each half in the same point-symmetric
       pattern, without the dummy ring.
     - Pending row layout:sg13g2:frontend.
   * - E6
     - A B C D over D C B A puts paths A and D three columns apart and B
       and C one, so their straps differ by about 95 um, about 40 ohm on
       router tracks (estimate), and each differential pair pairs a long
       strap with a short one. The centroid check compares boxes and sees
       no strap.
     - medium
     - Equal RF and BB branches for all eight halves, and a strap
       resistance per path printed beside the centroid table.
     - Pending row layout:sg13g2:frontend.
   * - E7
     - bootsw's testbenches set .ic and probe xdut.a, xdut.boost, xdut.g
       and xdut.ck, which two halves would each hold. An .ic with a
       parameter value on a missing node stops ngspice with a syntax
       error (a small ngspice deck run by the reviewer).
     - medium
     - The testbenches probe both halves and report the worse, and the
       stress and edges drives also run on one extracted frontend path.
     - Pending row layout:sg13g2:frontend.

Review decks
------------

signoff/review-sg13g2.toml includes signoff/sg13g2.toml, so the project's
testbenches run under it too, and adds one bench for each deck in
tests/cases/review. A figure named above is repeated with the command it
names, for example::

    signoff sim signoff/review-sg13g2.toml m4_8um --schematic --corner tt --out build/review/m4_8um

The decks read benches/sg13g2/sizing.spice, and since commit fae966c its lift
is no longer the droop factor that they use, so each runs at the commit that
its figures name (check it out first), not at the present one.

Give ``--out`` every time. The configuration takes the name sg13g2 from the file
it includes, so without it ``signoff sim`` empties and fills build/signoff/sg13g2,
the folder of the main signoff run. Each of these runs takes under half a
minute on the schematic.

A deck that needs an older size includes its own copy of bootsw under another
name (bootsw_m4_8um, for example), taken from cells/sg13g2/bootsw.spice with the
one change named in its first line, because signoff replaces any cell named
bootsw with the project's. signoff runs only a deck that instantiates a project
cell, so the present bootsw sits beside each copy, idle in the cbstep and vgs_on
decks. In the stress decks it is driven the same way, and the deck prints its
figures again with the prefix now\_. ideal_clock and driver_16um run a second
bootsw behind the present LO driver in the same way.
tests/cases/review/stress_post.py hands a deck's copy of the cell to the
project's stress script, and tests/cases/review/windows.py reads a vgs_on run in
the windows of B9 and B10. tests/test_review.py runs both scripts on
the synthetic staircase and the ngspice stress case of the unit tests.

.. list-table::
   :header-rows: 1
   :widths: 18 42 15 25

   * - bench
     - what it runs
     - findings
     - corners named
   * - phase_high
     - the present cell, clocked after CLK was held high with BOOST, G and A
       at VBB
     - S2
     - tt, ff_cold
   * - m4_8um
     - the stress testbench's drive on bootsw with M4 of 8 um
     - B1
     - tt
   * - ideal_clock
     - the stress testbench's drive with CLK straight from the 15 ps pulse
     - B2
     - ff_cold
   * - cbstep_m3_4um
     - cbstep on bootsw with M3 of ten 4 um devices
     - B4, B8
     - tt, ss_hot
   * - vgs_on_m3_4um
     - vgs_on on the same copy
     - B8
     - ss_hot
   * - cbstep_ca_16um, vgs_on_ca_16um
     - cbstep and vgs_on on bootsw with C_A of 16 x 16 um
     - B8
     - ss_hot
   * - vgs_on_landed
     - vgs_on on the landed cell of 6854af2 (C_A on CKB, M3 of 4 um, no NOR)
     - F2, F3
     - ss_hot
   * - ma2n_4um
     - the stress testbench's drive on bootsw with MA2N of 4 um
     - B6
     - ff_cold
   * - pmos_swap
     - the stress testbench's drive on bootsw with the NOR's CK-gated pmos at
       VDD
     - B6
     - tt
   * - driver_16um
     - the stress testbench's drive through an LO driver with a 16/6 um first
       stage
     - B7
     - ff_cold
   * - windows
     - the vgs_on deck, with Ron read in the last and third quarters of the on
       phase and C_B's shortfall at CK's 10 % crossing and where M3 turns off
     - B9, B10
     - tt, ss_hot
   * - stress, vgs_on, cbstep
     - the project's testbenches on the schematic
     - S2, B1, B8, B11
     - as named

Review of the frontend layout
-----------------------------

The frontend of commit c82a118 places eight bootsw_half cells in two rows, A B C
D over D C B A, each with its own C_BB block and trim bank, divider4 in the
channel between the rows, and the phases, trim bits and baseband links on
router tracks. We worked each case of that layout at its worst corner
on the R/C-extracted cells. The decks are in tests/cases/review/frontend, and
every run named below is ``signoff sim signoff/review-sg13g2.toml BENCH
--corner C --out build/review/NAME`` at commit c82a118, with the decks and
review configuration that the commit after it adds.

fe_phases runs the whole extracted frontend: CK2X from an ideal 2 GHz source,
RSTN released at 1 ns, trim code 8, and RF behind 50 ohm at a level that a first
pass sets so that the baseband nodes sit at VBB. Its script finds each half's
CLK, CK, G, BB and the rails of its LO buffer by their connections in the
netlist, and reads the last 8 LO periods. fe_resistance.py solves the DC
resistances and sums the wiring capacitances of the netlist that a fe_phases
run keeps. Signoff extracts the wiring once, with the typical sheet resistance,
for every corner, so at ss_hot the wiring is about 15 % better than Magic's
worst style (88 against 103 mohm a square on Metal2 to Metal5).

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - L1
     - At ss_hot the front end does not switch. divider4's output stage, the
       bootsw testbenches' LO driver (24/60 um), drives two halves' first
       inverter and NOR, 322 um of gate, through 142 to 240 fF of branch
       wiring. In the extracted frontend its phases swing 0.78 to 0.91 V at
       its pins, and their levels at the halves' CLK are only 0.61 to 0.72 V
       apart. M0's gate reaches 0.07 to 0.55 V in paths 0, 1 and 3, and
       1.27 V in path 2, which rises in 106.6 ps (fe_phases at ss_hot). On
       ideal supplies the same divider and halves reach 0.80 to 0.87 V at the
       branch ends and 0.33 to 0.50 V on the gates of paths 0, 1 and 3; with
       the branch wiring taken away, 0.91 to 0.97 V and 1.42 to 1.50 V
       (fe_phase_load at ss_hot, ``--at wiring=1,0``). Neither the bandwidth
       nor the IIP3 row can hold at ss_hot.
     - high
     - Not fixed. Each half needs its phase buffered again at its CLK, so
       that a branch carries one small gate, or divider4 needs an output
       stage sized for the extracted load. The divider testbench must load
       each phase with two halves behind the extracted branch (E3).
     - fe_phases and fe_phase_load at ss_hot; pending rows
       layout:sg13g2:divider4_duty and layout:sg13g2:frontend_phases.
   * - L2
     - VDD and VSS reach the array from its left edge only. The LEF has one
       VDD and one VSS rectangle there, and the bars at the right end join
       the two rows but are no pins. From the ports to the sources of each
       half's output inverter the network has 9.3 to 10.2 ohm on VDD and 5.2
       to 7.7 ohm on VSS, against 4.0 to 4.4 and 5.2 to 5.4 ohm inside a half
       from its own ports; divider4's VSS is 15.7 ohm from its port
       (fe_resistance.py). At tt the rail across each half's output inverter
       averages 1.125 to 1.156 V and falls to 1.029 to 1.073 V while the
       buffers switch, with VSS up to 104 mV. The right-hand halves are the
       worst and the middle slots nearly as bad. divider4 sits on 1.094 V,
       its VSS 89 mV up. M0's gate rises in 81.5 to 88.6 ps and reaches 1.532
       to 1.558 V, against 69.9 ps and 1.587 V for bootsw and 65.5 ps for a
       half beside its twin on ideal supplies (fe_phases, edges and
       half_edges at tt). At ff_cold the rails fall to 1.042 V of 1.26 V. At
       ss_hot the resistance that the frontend adds, lumped into each half of
       a path, alone slows the gate's rise from 88.4 to 98.0 ps
       (half_edges and half_supply_edges). Scaled by the tt ratio, the whole
       array would take 110 to 120 ps there once L1 is fixed (estimate),
       over the 100 ps limit.
     - high
     - Not fixed. Pins on both end bars, VSS on a wide upper metal over each
       row in place of the 1.8 um Metal1 strap, divider4's VSS tied to the
       bands beside it, and decoupling beside each half's LO buffer. The
       gate_rise row must be read on the extracted frontend.
     - fe_phases at ss_hot, tt and ff_cold; half_supply_edges at ss_hot;
       ``python3 tests/cases/review/frontend/fe_resistance.py`` on the
       netlist of the tt run, with ``--half`` on that of half_edges; pending
       row layout:sg13g2:frontend_supply.
   * - L3
     - The phases reach the halves' CLK spread over 26.2 ps at tt (10.5 % of
       the 250 ps phase) and 13.0 ps at ff_cold (5.2 %). Most of it is
       divider4's own: under the array's load its outputs lie 27.6 and 14.4 ps
       apart, and each branch adds 15 to 22 ps (fe_phases). From ideal
       pulses through four LO drivers the branches alone spread the rising
       edges by 8.2 ps and the falling ones by 18.9 ps at ss_hot (3.3 and
       7.6 %). P1 rises last although its branch is shorter than P0's and
       P3's, because P0 falls at the same moment 72 fF away, and path 1
       conducts for 197 ps against 212 to 218 ps (fe_branch_skew at ss_hot).
       The windows, taken where G - BB passes 0.45 V (our estimate of M0's
       threshold), never overlap: the gaps are 31 to 57 ps at tt, 27 to 51 ps
       at ff_cold and 32 to 48 ps at ss_hot on the ideal drivers. The LO's
       fundamental differs between I and Q by 4.1 and 3.3 degrees and by 5.8
       and -1.3 % at tt and ff_cold (image rejection 26.8 and 30.7 dB), and
       the differential baseband levels by up to 13 mV. The bw testbench
       reads each tone of I + jQ on its own bin, so an I/Q error lowers its
       tones alike. The unequal windows, however, put the Q bandwidth about
       7 % above I's at tt and 6 % below at ss_hot (estimate, from the
       conduction share), which the common trim cannot take up. IIP3 is not
       changed to first order (estimate).
     - medium
     - Not fixed. The four phases' delays must be matched with divider4's
       skew under its real load taken in, not only each phase's two
       branches, and adjacent phase tracks kept apart or shielded by a VSS
       track.
     - fe_phases at tt and ff_cold; fe_branch_skew at ss_hot
       (``--at wiring=1,0``); pending row layout:sg13g2:frontend_phases.
   * - L4
     - bootsw_half fails the stress row at ff_cold. Beside its twin, the two
       as one path, the hold bench puts 1.326 V on the VDS of MA2P, the NOR's
       CK-gated pmos, in the first clocked fall, against 1.314 V on the same
       device of bootsw in the same run. A half alone with half of C_BB gives
       1.326 V too. The half's other rows hold at their worst corner: gate
       rise and fall of 88.4 and 82.7 ps at ss_hot (bootsw 92.6 and 88.9 ps),
       vgs_on 2.4 % and cb_settle 0.70 %.
     - high
     - Fixed in the half: the NOR's pull-downs MA1N and MA2N keep
       bootsw's 23 um in each half, where they were halved to 11.7 um. The
       half beside its twin then puts 1.309 V on MA2P at ff_cold
       (half_stress), its gate rises and falls in 88.1 and 83.5 ps at
       ss_hot (half_edges) and vgs_on is 2.6 % at ff_cold (half_vgs_on),
       each run on the sizing of commit 5e38da0. Inside the frontend the
       row frontend_stress judges every device (L9).
     - half_stress and half_lone_stress, with stress on bootsw, at ff_cold;
       half_edges, half_vgs_on and half_cbstep at ss_hot; pending row
       layout:sg13g2:frontend_halves.
   * - L5
     - The baseband nodes carry 449 to 544 fF of wiring (BBI_P 519, BBQ_P
       449, BBI_N 470, BBQ_N 544 fF) and hold 10.06 to 10.16 pF at trim code
       0. I and Q each pair a heavy node with a light one, so their means
       differ by 2 fF and the wiring leaves the I/Q bandwidth match alone
       (estimate). Q's P and N nodes differ by 95 fF (0.9 %), and neighbouring
       nodes couple by 40 to 43 fF on three sides of the ring and 3 fF on the
       fourth. The mean, 496 fF, is 4.6 % of C_BB and is not in the sizing,
       so the trim spends 2.3 of its 8 codes below mid-scale on it. RF holds
       1251.6 fF at tt, 641 fF of it wiring (223 fF to VSS and 85 to 88 fF to
       each baseband node). By E4's 1.5 to 4.5 MHz a pF the wiring alone
       moves the passband centre by 1.0 to 2.9 MHz (estimate).
     - medium
     - Not fixed. C_BB's fixed part and the trim's mid-scale must come from
       the extracted node, and C_RF must enter the sizing (E4).
     - nodes at tt; fe_resistance.py; pending rows sizing:sg13g2:c_bb and
       sizing:sg13g2:bw_below_lo.
   * - L6
     - From the RF port at the centre to M0's drains the outer halves (paths
       0 and 3) see 8.1 ohm and the inner ones 7.6 ohm. BB reaches each
       half's own C_BB units through 5.7 to 5.8 ohm, and a path's two halves
       are 26 to 42 ohm apart on their router track.
     - low
     - None needed. I and Q each have one outer and one inner path, so the
       0.27 ohm a path moves only their P-N balance (0.5 % of R_S + Ron). The
       BB straps are equal for all eight halves, and the track between a
       path's halves carries only their difference.
     - fe_resistance.py on the netlist of the tt run.
   * - L7
     - The trim lines run beside the baseband and phase tracks. TRIM0 has
       56 fF to BBQ_N, 24 fF to BBI_P and 34 fF to P1; TRIM3 has 18 to 44 fF
       to three baseband nodes and 4 fF to BBQ_P. Noise on a trim line, or
       P1's swing carried over on TRIM0, reaches the four nodes unequally.
     - low
     - Not fixed. The trim bits should be filtered or latched at the front
       end and kept off the phase tracks.
     - fe_resistance.py; pending row layout:sg13g2:frontend_trim_lines.
   * - L8
     - The RF pin is a TopMetal1 square at the array's centre, between the
       rows, so the chip's RF feed must come in over a row or along the
       channel. The LEF leaves TopMetal2 open over the halves' G and BOOST.
     - low
     - Not fixed. RF should leave along the channel to an edge on TopMetal1,
       or the LEF keep TopMetal2 out over the halves.
     - Pending row view:sg13g2:lef.
   * - L9
     - CK2X ran beside RSTN (88 fF). From a buf_4, RSTN overshot:
       1.52 V at tt, 1.60 V at ff_cold on divider4's input pair (fe_stress,
       aa13732).
     - high
     - Fixed: RSTN's and CK2X's neighbouring tracks kept free (4.6 fF,
       2a6d063).
     - fe_stress; row frontend_stress.
   * - L10
     - Floating keeper nodes: 1.355 V on XMS1FP's VDS after release,
       ff_cold (fe_stress, 2a6d063).
     - medium
     - Fixed: each keeper is an inverter and a pass gate (98b2651).
     - fe_stress; row frontend_stress;
       test_every_keeper_passes_an_inverters_output.

Three cases showed nothing to fix. The RF bar over divider4 couples 7.4 fF to
its inner nets, CK2X and RSTN, and 2.8 to 5.8 fF to each phase
(fe_resistance.py). The trim switches sit on their block's ptap row, and LU.a
and LU.b pass on the frontend in the drc of ``signoff run
signoff/sg13g2.toml`` on commit c82a118 (its reports of 15:20 on 2026-12-21 in
build/signoff/sg13g2/drc). The trim switches have 1950 and 239 ohm at ss_hot
with units of 121 and 954 fF, a time constant of 0.23 ns (0.12 ns at
ff_cold), so at 50 MHz a unit keeps 99.5 % of its capacitance
(``signoff sim signoff/review-sg13g2.toml trim_ron --schematic --corner
ss_hot,ff_cold --out build/review/trim_ron_sim``).

We did not run the bandwidth or IIP3 rows on the extracted frontend, because
their testbenches are not built and L1 already fails them at ss_hot, nor the
stress bench inside the frontend.

.. list-table::
   :header-rows: 1
   :widths: 18 42 15 25

   * - bench
     - what it runs
     - findings
     - corners named
   * - fe_phases
     - the extracted frontend, with each half's inner nets found in its
       netlist (about 10 minutes a corner)
     - L1 to L3
     - ss_hot, tt, ff_cold
   * - fe_phase_load
     - divider4 on ideal supplies, each phase into its two halves through a
       lumped copy of its branch wiring (``--at wiring=0`` takes it away)
     - L1
     - ss_hot
   * - fe_branch_skew
     - the same loads on four LO drivers fed by ideal quarter-period pulses
     - L3
     - ss_hot
   * - half_edges, half_vgs_on, half_cbstep, half_stress
     - bootsw's testbenches on one half beside its twin, the two as one path
     - L2, L4
     - ss_hot, tt, ff_cold
   * - half_lone_edges, half_lone_stress
     - the same on one half alone with half of C_BB
     - L4
     - ss_hot, ff_cold
   * - half_supply_edges
     - half_edges with each half's rails through the resistance that the
       frontend adds (``--at rdd, rss``)
     - L2
     - ss_hot
   * - trim_ron
     - the trim bank's smallest and largest switch and unit
     - none
     - ss_hot, ff_cold
