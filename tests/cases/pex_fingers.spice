* Test input written for tests/test_pex_netlist.py: a made-up extracted block in Magic's form
.subckt blk a b g vss avdd
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.45u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=3p pd=8u as=5p ps=10u w=2u l=0.45u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X3 a b b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.45u pre_layout=0
X4 avdd g a avdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=0.45u pre_layout=0
X5 a b vss vss npn13G2 nx=1
X6 a b vss vss npn13G2 nx=1 selft=1
X7 a vss vss rppd l=25u w=1u b=0
C0 a vss 1.5f
X8 avdd g a avdd sg13_hv_pmos ad=2p pd=6u as=2p ps=6u w=3u l=0.45u pre_layout=0
.ends blk
