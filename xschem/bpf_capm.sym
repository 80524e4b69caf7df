v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @cside=1.5 @wcap=1 @symname"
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
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 40 80 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=a dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=t0 dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=t1 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=t2 dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=t3 dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=vssa dir=inout}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {cside=@cside wcap=@wcap} -40 10 0 0 0.15 0.15 {}
