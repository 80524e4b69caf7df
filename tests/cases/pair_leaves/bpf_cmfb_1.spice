* bpf_cmfb of one unit extracted alone, case for tests/test_pair_loads.py
.subckt bpf_cmfb_1_alone nb outp cmg outn vcm vssa vdda
C0 outp vssa 2f
C1 outn vssa 2f
C2 outp cmg 1f
C3 outn cmg 1f
.ends
