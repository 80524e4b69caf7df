** Pin order of the leaf subcircuits, case for tests/test_pair_loads.py
**.subckt bpf_gm inp inn outp outn cmg nb vdda vssa
**.subckt bpf_cap a t0 t1 t2 t3 vssa fixed fbot
**.subckt bpf_capf a b t0b t1b t2b t3b vdda
**.subckt bpf_cmfb outp outn cmg nb vcm vdda vssa units=1
**.subckt bpf_clamp p n cmg en hold vdda vssa
