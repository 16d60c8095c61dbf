v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=pmos
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng m=1"
template="name=M1
w=1u
l=0.13u
ng=1
as=0.18p
ad=0.18p
ps=2.36u
pd=2.36u
model=sg13_lv_pmos
spiceprefix=X
"}
V {}
S {}
E {}
L 4 5 -20 5 20 {}
L 4 0 -15 0 15 {}
L 4 -20 0 0 0 {}
L 4 5 -15 20 -15 {}
L 4 5 15 20 15 {}
L 4 20 -30 20 -15 {}
L 4 20 15 20 30 {}
L 4 5 0 40 0 {}
B 5 17.5 27.5 22.5 32.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 -32.5 22.5 -27.5 {name=S dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=B dir=in}
T {@name} 25 -30 0 0 0.2 0.2 {}
T {@w/@l x@ng} 25 -12 0 0 0.15 0.15 {}
