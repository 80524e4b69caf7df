* bpf_cmfb of three units extracted alone, case for tests/test_pair_loads.py
.subckt bpf_cmfb_3_alone nb outp cmg outn vcm vssa vdda
C0 outp vssa 6f
C1 outn vssa 6f
C2 outp cmg 3f
C3 outn cmg 3f
.ends
