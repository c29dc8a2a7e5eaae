Design review findings
======================

The bootstrapped path bootsw is the first cell of the SG13G2 chip that we built,
and this table tells what its design and benches carry from the reviews of the
plan. Two readings of the plan looked for faults before design work: the first by
three reviewers who had the requirements and the plan, the second by a reading of
the plan and the specification alone. We keep every finding here with the fix
that the design now carries, or the reason why there is none yet, and the test or
run that covers it. A finding whose part is not built yet names the work that
will cover it, and its case stands on signoff/pending until then. The last table
holds what we found ourselves while sizing bootsw.

First review
------------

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
     - M0 is sized from the corner ratio of the bandwidth, and C_BB from the
       whole BB load, centred between ss_hot and ff_cold. The bootsw benches
       print BB's DC level (bb_dc_v). Not built yet: the sizing equations and
       the frontend cell.
     - To come: the bw testbench at ss_hot and ff_cold, schematic and
       extracted, and the sizing unit test on the predicted ratio (pending
       rows sg13g2:spec:bb_bandwidth and ``sizing:*``).
   * - R2
     - A 250 um M0 makes the gate edges 116 to 128 ps at ss_hot against 100 ps.
     - high
     - The LO buffer, M1 and M2 are sized at ss_hot. The inverters are 60/24
       and 280/112 um (p/n), M1 60 um and M2 200 um, giving 91.9 ps rise and
       82.8 ps fall at ss_hot after R/C extraction (`signoff run
       signoff/sg13g2.toml` at commit 6854af2).
     - The edges testbench at tt, ss_hot and ff_cold after R/C extraction in
       `signoff run signoff/sg13g2.toml`; the edge equations of the sizing
       step are still to come.
   * - R3
     - IIP3 tones at f_LO + 20 and + 30 MHz put second-order products on both
       IM3 bins.
     - high
     - Tones at f_LO + 30 and + 40 MHz on the differential I output, each bin
       input-referred. Not built yet.
     - To come: the IIP3 extractor test on a cubic with any a2, and the
       two-power slope check (pending rows ``study:*`` and sg13g2:spec:iip3_gain).
   * - R4
     - Twelve serial transients per corner on extracted front ends overrun
       the CI budget.
     - high
     - Each bootsw bench sets `minutes` and saves only what it measures
       (stress writes every node, because it judges every device). The
       conventional optimum is recorded at design time. Not built yet for the
       iip3 bench.
     - The CPU time of each CI stage, printed by .ci/run, and the cost per
       bench run given in the closing note of the bootsw work.
   * - R5
     - An M3 cut tenfold falls below the kit's smallest model width, so the
       planted fault crashes instead of failing, and the probed nets are not
       reachable under a layout fault.
     - medium
     - M3 is ten equal devices of 4 um (the kit's smallest is 0.15 um), and the
       fault keeps one of them. G, BOOST, A, CK and CKB are labelled on metal
       in the top cell.
     - The faults check of `signoff run`, which must report m3_width_cut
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
     - cbstep prints tau_ps fitted to e(n+1)/e(n) = k exp(-T_off/tau) over
       cycles 1 to 4, with k_share measured in the same run. CK and CKB come
       from two inverters, so their overlap is counted in M3's drive.
     - tests/test_measure.py on a synthetic decay of known k and tau, which
       must come back within 1 %. The comparison with the equation comes with
       the sizing check.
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
       `signoff run signoff/sg13g2.toml`.

Second review
-------------

The second reading of the plan and the specification raised two cases, with
nothing simulated. We ran the shortest simulation that shows each where the part
exists.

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
     - divider4 must hold P0 to P3 low throughout reset (not built yet; the
       rule stands in pending row layout:sg13g2:divider4). The stress bench
       now starts from a long CLK-low hold, with A and BOOST leaked down to
       VBB - 200 mV, and its max_v includes the first edges.
     - The stress testbench at three corners after R/C extraction, from the
       hold; the startup testbench will check that the phases stay low in
       reset.

For S2 we ran bootsw on the schematic at tt with CLK held high from a state in
which BOOST, G and A had leaked to VBB (0.6 V), then clocked it. The first fall
put 1.50 V on M3's gate-drain (scratch deck, not part of the project), so the
case holds for a phase held high, and the divider rule stands. From the CLK-low
hold of the stress bench the extracted bootsw reaches 1.305 V at ff_cold, on the
first inverter and not on M3 (`signoff run signoff/sg13g2.toml` at commit
6eb4486).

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
     - After a long CLK-low hold A has leaked to VBB, so the first CKB fall
       drives it to about VBB - 0.9 V while BOOST rises. With M4 of 8 um this
       put 1.40 V on the gate-drain of M3 and M4 at tt (schematic run of the
       stress bench at the sizes of that step).
     - high
     - M4 is 16 um, which pulls A back to VBBS before BOOST peaks, so the
       first edges no longer set the stress on M3 or M4.
     - The stress testbench, which starts from the hold, at three corners
       after R/C extraction.
   * - B2
     - The 15 ps CLK edge of the benches couples through the first inverter's
       gate-drain capacitance and lifts CKB about 50 mV above VDD. At ff_cold
       (1.26 V) MI1N's VDS reaches 1.305 V against 1.32 V after extraction.
     - medium
     - The first inverter is kept at 60/24 um (p/n), the size that meets the
       gate rise at ss_hot. A poly resistor in series with CLK cut the peak
       only to 1.297 V on the schematic (scratch run), so it was left out.
       The margin is 15 mV.
     - The stress testbench at ff_cold after R/C extraction, which names the
       device and pair (`signoff run signoff/sg13g2.toml` at commit 6eb4486).
   * - B3
     - The switch is off through reset, so BB has no DC path and starts from
       0 V at power-up. The first edges after release then run with VBB near
       0 V, which no bootsw bench applies.
     - medium
     - Not simulated yet. It needs the chip's start-up with the POR.
     - To come with the startup testbench of the chip (pending row
       layout:sg13g2:chip).
   * - B4
     - With M3 at ten devices of 4 um, C_B settles within about one cycle, and
       the error of cbstep changes sign after one or two cycles. The fit of
       e(n+1)/e(n) = k exp(-T_off/tau) is then undefined.
     - low
     - cbstep prints err_pct and leaves out tau_ps with a line that gives the
       reason. The settling equation has no simulated tau to be held to until
       the sizing step changes M3 or the bench.
     - Pending row sizing:sg13g2:m3_tau; tests/test_measure.py covers the
       fit on a synthetic decay and the cases with a wrong sign.
   * - B5
     - The path's DC current puts BB 20 to 25 % below the RF source's DC
       level in the single-path benches, so a staircase on the source alone
       would not reach VBB + 200 mV at BB.
     - medium
     - The benches lift the source's DC level by bb_droop (0.21) from the
       sizing record, and vgs_on prints bb_dc_v (0.583 to 0.607 V against
       0.6 V at the three corners after extraction, signoff run at commit
       6eb4486).
     - The vgs_on testbench's bb_dc_v in every signoff run.
