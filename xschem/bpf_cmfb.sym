v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @units=1 @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -40 80 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 40 80 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=outp dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=outn dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=cmg dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=nb dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vcm dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=vdda dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=vssa dir=inout}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {units=@units} -40 10 0 0 0.15 0.15 {}
