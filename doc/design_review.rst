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
     - ``[[fault]]`` crossed_m23 against ``spec:rejection_570``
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

2. Second review cases
----------------------

Two further cases were raised against the plan by reading it. Their state is
given below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Case
     - State
   * - S1
     - The trim span was checked on the bank alone, while the untrimmed cell
       parasitics on each V and U node shrink the node's span below 25%.
     - Held. Bench ``trim`` now measures every V and U node with all its
       cells, bank units, clamp, wire load and buffer attached
       (``spice/bpf_nodes.spice``), and its figures are the worst of the
       six nodes. The banks leave the fixed plate of some units off so that
       the trimmed share of each node comes near 25.6% in the model, but the
       measured nodes still miss: V1 spans 21.1% at tt and 20.0% at ff_hot.
       Both trim rows stand in ``signoff/pending``.
   * - S2
     - The sequencer has no defined state when the supplies rise with pd low.
     - Held, open. The datasheet requires pd high until both supplies are
       valid. A power-on reset and a bench case with pd low from the start
       are listed in ``signoff/pending``.
