* bpf_gm extracted alone, case for tests/test_pair_loads.py, values in fF
.subckt bpf_gm_alone outn cmg outp inn nb inp vssa vdda
X0 tail inp outn vssa sg13_lv_nmos w=3.5u l=0.13u
X1 tail inn outp vssa sg13_lv_nmos w=3.5u l=0.13u
C0 outp vssa 5f
C1 outn vssa 5f
C2 outp outn 1f
C3 inn outp 3f
C4 inp vssa 2f
C5 vssa inn 2f
C6 outp tail 0.5f
C7 outn cmg 1f
.ends
