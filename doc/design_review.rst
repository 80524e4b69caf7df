.. ==============================================================================
.. design_review.rst : findings against the plan and their fixes
.. ==============================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed before any circuit was drawn. Each finding below is a
case that was worked by hand or by numpy estimate against the plan; none of
them came from a circuit simulation. The table gives the failing case, its
severity, the fix that was taken into the plan, and the bench or run that
covers it now. A run named here is the project's own; "not built" means the
covering part does not exist yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - C12 and C23 untrimmed: at the slow and cold corner the best code leaves
       the centre 4.8 to 7.3% low and the 570 MHz rejection at 23 to 25 dB.
     - serious
     - C12 and C23 are trimmed with the same code as the node capacitors,
       by the floating bank ``bpf_capf`` with PMOS switches.
     - ``tests/test_synth.py`` (R x C of 1.201 and 0.819 at a legal code),
       bench ``ac`` at ss_cold and ff_hot
   * - R2
     - Open-switch residual capacitance shrinks a 25.0% bank to 24.1 to 24.8%.
     - serious
     - Effective step 3.42% of mid range, bits of identical unit proportions.
     - bench ``trim``, both forms, every corner
   * - R3
     - Node common mode at 0.75 V leaves the tail and the follower sink no
       headroom at the slow and cold corner.
     - serious
     - Node common mode referred to vdda, pairs at gm/Id 15 or more, buffer
       AC-coupled with its gate near vdda - 0.1 V.
     - benches ``gm`` and ``buf`` at ss_cold (Vds margins printed)
   * - R4
     - Unit gain of 26 dB makes the resonator loss larger than the lowest
       pole's real part.
     - serious
     - Effective cell gain of 40 dB or more by a partial negative-conductance
       load, net conductance positive; the synthesis checks the loss shift.
     - bench ``gm`` (gain at three corners), ``synth/bpf_synth.py``
   * - R5
     - Constant-gm bias moves the cell current 0.68 to 1.51 times, which
       spreads the 265 MHz gain by several dB.
     - serious
     - A finite-gain line of +-0.5 dB in the gain budget.
     - bench ``ac`` gain at ss_cold and ff_hot
   * - R6
     - A CMFB loop on every cell gives 40 to 43 degrees on the heaviest node.
     - serious
     - Cells on one node tie their load-gate lines into one loop.
     - bench ``cmfb`` on the heaviest node
   * - R7
     - Entering power-down from active leaves V3 and the follower gate charged,
       so the output clamps draw 0.5 mA.
     - serious
     - Power-down pulls both sides of every node and the buffer gates to
       vssa; the current is also taken 200 ns after re-entry.
     - bench ``wake`` (``pd_current_ua``, the larger of both)
   * - R8
     - Cells running without their CM loop drift to a rail before the CMFB
       starts.
     - minor
     - ``en_bias`` starts the bias alone; ``en_cells`` starts tails, loads and
       CMFB together while the differential clamps hold.
     - bench ``wake``; mismatch samples at the extreme corners outside CI
       (not run yet)
   * - R9
     - The 5x parasitic rule, cell gain and power cannot all hold with long
       input pairs.
     - serious
     - Per-node parasitic budget from bpf_gm operating points, short input
       pairs.
     - ``synth/bpf_synth.py`` 5x check fed by bench ``gm``
   * - R10
     - Flipping one cross cell leaves both rejection rows passing.
     - minor
     - The planted fault crosses both cells of the M23 pair.
     - ``[[fault]]`` crossed_m23 against ``spec:centre``
       (``doc/failures.md`` T16)
   * - R11
     - A 250 ns coupling recovery after power-down.
     - minor
     - Input and buffer coupling time constants of 10 ns or less.
     - bench ``wake`` at ss_cold
   * - R12
     - Taking w0 as the gyrator's own g/C misses the coupled modes by
       sqrt(1 - K^2).
     - minor
     - w0 from L11 of the inverse of the reciprocal inductance matrix.
     - ``tests/test_synth.py`` at K = 0.15 and 0.45
   * - R13
     - A sequencer supply 50 mV below vdda leaves vdda PMOS gates short of off.
     - minor
     - Every enable is restored by vdda inverters inside the analog blocks.
     - one wake run at vddd = vdda - 50 mV outside CI (not run yet)
   * - R14
     - The plan's R x C spread was not the kit's.
     - minor
     - Kit figures (+20.1%, -18.1%), typical near mid code.
     - trim-code search in ``synth/bpf_synth.py``
   * - R15
     - Output conductance moves the centre by 1.4 to 2.5%, most of the model's
       2% allowance.
     - minor
     - The model takes output conductance from the block runs.
     - model bench (not built)
   * - R16
     - The CI time budget left out the flow, DRC, LVS and extraction.
     - minor
     - Added to the budget.
     - CI log times

2. Cases raised on reading the plan
-----------------------------------

Two further cases were raised against the plan by reading it. Their state is
given below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Case
     - State
   * - P1
     - The trim span was checked on the bank alone, while the untrimmed cell
       parasitics on each V and U node shrink the node's span below 25%.
     - Open. Bench ``trim`` measures every V and U node with all its cells,
       bank units, clamp, wire load and buffer attached
       (``spice/bpf_nodes.spice``), and its figures are the worst of the
       six nodes. V1 spans 21.1% at tt and 20.0% at ff_hot. Both trim rows
       stand in ``signoff/pending``; section 4 (S1) gives the window a node
       must sit in.
   * - P2
     - The sequencer has no defined state when the supplies rise with pd low.
     - Open. The datasheet requires pd high until both supplies are valid. A
       power-on reset and a bench case with pd low from the start are listed
       in ``signoff/pending``.

3. Repairs from reading the first circuit
-----------------------------------------

The first circuit's netlists and benches were read against its measured
figures. Each repair below names the run that covers it now. All figures are
from the schematic, from the last clean CI run or ``signoff sim
signoff/bpf265.toml BENCH --corner CORNER`` on the half-unit design, unless
the whole-unit design or a section of ``doc/failures.md`` is named.

.. list-table::
   :header-rows: 1
   :widths: 4 32 36 28

   * - No.
     - Case
     - Repair and state
     - Covered by
   * - D1
     - Benches gm and gmtrack read the output conductance across both
       outputs and printed the gain as if it were per side, 6 dB high.
     - Both benches print the conductance per side (``gout_side_us``) and
       the gain from it. The unit reaches 40.3, 44.1 and 35.6 dB per side
       (tt, ss_cold, ff_hot), so R4's 40 dB is missed at ff_hot. A tail that
       tracks the load conductance is not built; listed in
       ``signoff/pending``.
     - bench ``gm`` at three corners
   * - D2
     - An open bit of bpf_capf leaves switch diffusion and a bottom plate on
       one side, which the synthesis did not model.
     - The trim bench prints the ground load of each side of a floating unit
       (0.002 fF on the plate side, 30.1 fF at code 0 and 106 fF at code 15
       on the switch side, tt). The unit table carries them into the
       synthesis.
     - bench ``trim``, ``make unit-table``
   * - D3
     - Nodes with no DC path: open bank plates and the buffer outputs in
       power-down.
     - An open plate returns to vssa through its own off switch (channel and
       drain junction), far above 1/(wC) of the bit, so it loads nothing:
       lowest bit Q 92.9 at tt. The trim bench's operating point now
       converges without gmin or source stepping at all three corners, with
       all 936 plates open at code 0; the fall-back came from the six loop
       nodes starting at 0 V (``doc/failures.md`` T5). The buffer outputs
       are pulled to vssa in power-down by M14 and M24.
     - bench ``trim`` at three corners; bench ``wake`` (``pd_current_ua``)
   * - D4
     - Per-unit overhead is most of the 5x parasitic shortfall, a quarter of
       it the common-mode loop that every unit repeated.
     - One bpf_cmfb a node, sized for its units (N1). The 5x rule is still
       missed on five of six nodes and stays in ``signoff/pending``.
     - bench ``gm`` (unit capacitances), bench ``cmfb``
   * - D5
     - The input gates returned to vcm, so vcm also carried the input network
       at wake-up.
     - bpf_bias gives the input its own filtered tap, vcm_in. The bias bench
       loads vcm as the filter does. Bias start-up 93.5, 145.7 and 51.1 ns
       with the single replica pair, 43.9, 63.1 and 40.3 ns with the array.
     - bench ``bias`` (row ``bias_startup``)
   * - D6
     - Bench cmfb judged two nodes that are not in the filter.
     - The loop margin is taken on each of the six real nodes with bpf_bias
       in place, the worst printed: 48.6, 47.0 and 51.8 degrees.
     - bench ``cmfb`` (row ``cmfb_stability``)
   * - D7
     - The ac grid of 2.3% could read a sharp peak up to 3 dB low.
     - Peak, band maximum, edges and the 265 MHz gain on a 2 MHz linear grid.
       The ss_cold centre then reads -9.1% (``doc/failures.md`` T8).
     - bench ``ac``
   * - D8
     - A failed untrimmed measure voided the trimmed figures of the same run.
     - The untrimmed figures are listed in the bench's ``may_fail``.
     - bench ``ac``
   * - D9
     - The servo of bpf_bias had no stability figure.
     - Its loop phase margin is printed and judged by the project's row
       ``servo_stability``: 47.8, 54.6 and 47.1 degrees with the 26 um plate
       (46.4, 53.3 and 45.8 with the earlier 25 um one), and 54.0, 69.9 and
       52.9 degrees with the one-pole servo of the array replica.
     - bench ``bias``
   * - D10
     - Bench ac and bench wake disagreed on the 265 MHz gain by 0.6 to
       1.2 dB.
     - The 20 mV wake tone compressed the units and gear integration took a
       further 0.25 dB (``doc/failures.md`` T7). At 4 mV with the trapezoidal
       rule the two agree within 0.03 dB at tt (+0.44 against +0.46 dB) and
       ss_cold (+2.57 against +2.60 dB) on the whole-unit design, and at tt
       on the half-unit design (+0.12 against +0.09 dB at tt, +1.75 against
       +1.72 dB at ss_cold, -1.55 against -1.58 dB at ff_hot).
     - benches ``wake`` and ``ac``
   * - D11
     - Bank units of v3, u3 and C23 ran as schematics, 26 fF lighter than
       drawn; resonator 3 tuned low.
     - Units run from their extraction; design placed again on them
       (``doc/failures.md`` F21).
     - bench ``ac``
   * - D12
     - Bias servo margin held only on 8 pF lumped on nb; with the core on
       nb, double injection outside the benches gives under 45 degrees at
       tt, ff_hot.
     - Docs name the load; missed on the core (``signoff/pending``).
     - bench ``bias`` (lumped load only)
   * - D13
     - Cells outside the pair carried none of their drawn leaf's wiring;
       band narrowed to 43.9% at ff_hot.
     - Leaf schematics carry it, synthesis counts it, design placed again
       (``doc/failures.md`` F23).
     - bench ``ac``, row ``bandwidth_low_supply``

4. Second round
---------------

The revised plan was checked against the first circuit's figures. The table
gives each case, what was built for it and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 36 28

   * - No.
     - Case
     - State
     - Covered by
   * - S1
     - Span and step both scale with a node's switched fraction, which
       follows the MIM corner by the node's untrimmed share p. Both trim rows
       hold only with p of about 0.15 or less and even steps.
     - Open. Bench ``trim`` prints p, R and f for each node and judges the
       worst of each (rows ``trim_share``, stretch, ``trim_ratio`` and
       ``trim_fraction``). On the half-unit design V1 spans 19.9% at tt with
       R of 6.76, and p reaches 0.53 on V3. A MOS-capacitance trim unit,
       bpf_capm, brought five nodes inside the window on the whole-unit
       design but not V3 (``doc/failures.md`` C6 to C9).
     - bench ``trim`` (rows ``trim_span``, ``trim_step``, ``trim_ratio``,
       ``trim_fraction``, pending)
   * - S2
     - The 5x parasitic budget cannot be met on V1 and V3 once bpf_cmfb is
       counted.
     - The synthesis scores the three corners from the unit table and prints
       p for each node (``doc/synthesis.md``). The rule stays missed.
     - ``make unit-table``, ``synth/bpf_synth.py``
   * - S3
     - Cancelling most of the load conductance leaves so little that
       mismatch can turn a node negative.
     - Net conductance per side is judged on every node at three corners
       (row ``node_conductance``: lowest 28.6, 14.1 and 57.0 uS) and on
       one unit over 40 mismatch samples at ss_cold (row
       ``unit_conductance``: lowest 0.54 uS). A second set of 40 samples
       (seeds 10001 to 10040) gave one unit at -0.13 uS, so N7 is not
       closed; the tracking tail is not built.
     - benches ``cmfb`` and ``gmtrack``
   * - S4
     - A lead scaled as 1/G gives the same lead at every corner.
     - bpf_lead is a triode NMOS under the fixed plates. On its bench the net
       lag is 0.08, 0.06 and 0.01 degrees. It is not placed in the filter,
       because a lead alone cannot close the gain spread (``doc/failures.md``
       F8).
     - bench ``lead``
   * - S5
     - A gated PMOS holding an open bit keeps half of the MSB and adds loss.
     - No holding device is used. An open bit returns through its own off
       switch (D3); residual share and lowest bit Q are printed.
     - bench ``trim``
   * - N9
     - One replica pair sets every G, so one mismatch draw moves the whole
       band.
     - A replica array of 20 and 128 unit copies with five tail copies on
       the regulated line and a one-pole servo replaces the single pair
       (``doc/failures.md`` B10 to B14). Sigma/mean of G x R is 2.21% over the
       sign-off's 40 samples at ss_cold (1.91% on seeds 10001 to 10040)
       against 2%, so row ``bias_mismatch`` stays open after three attempts;
       the servo margin is 54.0, 69.9 and 52.9 degrees.
     - bench ``gmtrack``, 40 samples at ss_cold
