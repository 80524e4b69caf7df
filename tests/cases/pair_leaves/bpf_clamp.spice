* bpf_clamp extracted alone, case for tests/test_pair_loads.py
.subckt bpf_clamp_alone en p cmg n hold vssa vdda
C0 p vssa 1f
C1 n vssa 1f
C2 p hold 0.5f
.ends
