v {xschem version=3.4.5 file_version=1.2}
K {type=primitive
format="@name @pinlist pseudo_res"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -20 -10 20 -10 {}
L 4 -20 10 20 10 {}
L 4 -20 -10 -20 10 {}
L 4 20 -10 20 10 {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 0 10 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@name} -20 -30 0 0 0.2 0.2 {}
