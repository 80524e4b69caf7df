# bpf_clamp

## 1. Design

bpf_clamp holds one differential node during power-down and wake-up. With en low, M9 and M10 ground p and n
and M11 pulls the load-gate line cmg to vdda, which turns the PMOS loads off. With hold high, the
transmission gate M12/M13 shorts p to n. The PMOS half carries the current, because the node common mode of
0.8 to 1.1 V leaves the NMOS half with little drive. Both controls are restored by vdda inverter pairs. No
state of the inputs gives a path from vdda to vssa, as the clamps only connect nodes to one rail or to each
other.

## 2. Ports

The ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| p, n | inout | The two sides of a V or U node |
| cmg | inout | Load-gate line of the node, pulled to vdda when en is low |
| en | input | High for normal operation, low clamps p and n to vssa |
| hold | input | High shorts p to n |
| vdda, vssa | supply | Analog supply and ground |

## 3. Sizing

The ground clamps are W = 0.8 um and the gate W = 0.5 um (NMOS) and 1.5 um (PMOS), all at L = 0.13 um. These
are the smallest that keep about 25% margin at ss_cold on both times below, to limit the capacitance added
to the node.

C1 to C6 (cap_cpara) carry the wiring of the drawn leaf, from Magic's extraction of bpf_clamp alone (the leaf
tables of synth/pair_loads.toml): 8.8 fF a side, of which 5.9 fF is lumped onto vssa (supplies, en, hold and
the leaf's own nets), 1.6 fF runs to cmg and 1.3 fF from p to n. tests/test_leaf_wiring.py holds each estimate
to within 10% of the drawn leaf.

## 4. Results

The testbench clamp grounds 2 pF per side from the node common mode, shorts a 0.3 V difference held on
1.5 pF per side, and measures the capacitance added to p by an idle clamp (en high, hold low) at 265 MHz.
It also prints the largest static supply current of the four states of en and hold. No row of the
sign-off judges the bench, so the figures below come from `signoff sim signoff/bpf265.toml clamp` on this
revision, on the schematic with its drawn leaf wiring.

| Figure | Target | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| discharge_ns (below 50 mV) | 20 | 8.8 | 12.3 | 7.7 |
| short_ns (below 1 mV) | 20 | 8.8 | 15.7 | 6.1 |
| cpar_ff (per side) | | 10.6 | 11.5 | 9.7 |
| i_static_na | | 25.2 | 25.0 | 32.6 |

cpar_ff holds the leaf wiring of section 3. The unit table's runs (synth/unit_runs) predate that wiring and
give 2.33, 2.38 and 2.28 fF; the synthesis takes those and adds the leaf wiring itself.
