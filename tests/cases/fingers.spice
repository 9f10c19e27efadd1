* three fingers of one device, one written with drain and source swapped, and a neighbour that differs in length; written by hand for tests/test_merge_fingers.py
.subckt cell A B C VSS
X0 A B C VSS sg13_lv_nmos ad=1p pd=10u as=2p ps=20u w=4u l=0.5u pre_layout=0
X1 C B A VSS sg13_lv_nmos ad=3p pd=30u as=4p ps=40u w=4u l=0.5u pre_layout=0
X2 A B C VSS sg13_lv_nmos ad=5p pd=50u as=6p ps=60u w=4u l=0.5u pre_layout=0
X3 A B C VSS sg13_lv_nmos ad=1p pd=10u as=1p ps=10u w=4u l=1u pre_layout=0
X4 A C VSS rhigh l=10u w=0.5u
Cw0 A C 1e-15
.ends cell
