* Extraction excerpt: three fingers of one device (the last drawn flipped),
* a fourth with another gate, two MIM units in parallel, one alone, and two
* wiring capacitors on one pair of nets.
.subckt fingers d g g2 s top bot vssa
X0 d g s vssa sg13_lv_nmos ad=0.104p pd=1.34u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X1 d g s vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X2 s g d vssa sg13_lv_nmos ad=59f pd=0.74u as=0.104p ps=1.34u w=0.2u l=0.13u pre_layout=0
X3 d g2 s vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X4 top bot cap_cmim l=1.52u w=1.52u
X5 top bot cap_cmim l=1.52u w=1.52u
X6 top vssa cap_cmim l=1.52u w=1.52u
Cw0 top d 1.5e-15
Cw1 d top 2.5e-15
.ends fingers
