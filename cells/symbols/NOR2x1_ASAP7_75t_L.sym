v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
P 4 5 -20 -20 5 -20 15 0 5 20 -20 20 {}
A 4 20 0 5 0 360 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VSS dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VDD dir=inout}
B 5 -42.5 -12.5 -37.5 -7.5 {name=A dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=B dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
L 4 -40 -10 -20 -10 {}
L 4 -40 10 -20 10 {}
L 4 25 0 40 0 {}
T {@name} -20 -35 0 0 0.15 0.15 {}
T {@symname} -20 25 0 0 0.12 0.12 {}
