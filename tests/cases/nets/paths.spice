* paths, extracted by Magic
.subckt paths RF BB BBI_P VDD VSS
X0 RF__label0xt1 g__label4xt2 BB__label1xt3 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 BBI_P__label2xt1 g__label4xt5 RF__label0xt4 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 BB__label1xt7 VSS cap_cmim l=20u w=20u
X3 pa__a_196_2370n11 g__label4xt5 VDD VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
Cw0 BB__label1xt3 VSS 1.5e-15
Cw1 BB__label1xt3 BB__label1xn2 2e-16
Cw2 BB__label1xn2 RF__label0xt1 3e-15
Cw3 RF__label0xt4 BB__label1xt7 7e-15
Cw4 BBI_P__label2xt1 VSS 1.1e-14
Cw5 BBI_P__label2xt1 BB__label1xt3 0.4f
Cw6 g__label4xt2 RF__label0xt1 2.5e-15
Cw7 g__label4xt2 g__a_120_n340t0 1e-16
Cw8 pa__a_196_2370n11 BBI_P__label2xt1 5e-17
Rw0 BB__label1xt3 BB__label1xn2 3.1
Rw1 BB__label1xn2 BB__label1xt7 2.4
Rw2 RF__label0xt1 RF__label0xt4 1.2
Rw3 g__label4xt2 g__label4xt5 8.7
Rw4 g__label4xt2 g__a_120_n340t0 0.3
.ends paths
