v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @width=4.4u @length=1u @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 0 -60 0 -40 {}
L 4 -60 0 -40 0 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=bot dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=vdda dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=vssa dir=inout}
T {@symname} -30 -5 0 0 0.2 0.2 {}
