* bootsw_ma2n_4um: bootsw as in cells/sg13g2/bootsw.spice at 8006a2d, with MA2N at 4 um (1 finger) in place of 16 um
.subckt bootsw_ma2n_4um RF BB VBBS CLK VDD VSS
* LO buffer
XMI1N CKB CLK VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6
XMI1P CKB CLK VDD VDD sg13_lv_pmos w=60u l=0.13u ng=12
XMI2N CK CKB VSS VSS sg13_lv_nmos w=112u l=0.13u ng=28
XMI2P CK CKB VDD VDD sg13_lv_pmos w=280u l=0.13u ng=56
* switch
XM0 RF G BB VSS sg13_lv_nmos w=250u l=0.13u ng=50
* gate reset and boost
XM1 G VDD CK VSS sg13_lv_nmos w=60u l=0.13u ng=12
XM2 G VBBS BOOST BOOST sg13_lv_pmos w=200u l=0.13u ng=40
* bootstrap capacitor and its charger
XM3_0 BOOST A VBBS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XM3_1 BOOST A VBBS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XM3_2 BOOST A VBBS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XM3_3 BOOST A VBBS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XM3_4 BOOST A VBBS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XM3_5 BOOST A VBBS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XM3_6 BOOST A VBBS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XM3_7 BOOST A VBBS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XM3_8 BOOST A VBBS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XM3_9 BOOST A VBBS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XCB_0 BOOST CK cap_cmim w=26u l=26u
XCB_1 BOOST CK cap_cmim w=26u l=26u
XCB_2 BOOST CK cap_cmim w=26u l=26u
XCB_3 BOOST CK cap_cmim w=26u l=26u
* charger gate pump, driven by NOR(CLK, CK) so that CKA rises only after CK has fallen
XM4 A BOOST VBBS VSS sg13_lv_nmos w=16u l=0.13u ng=4
XCA A CKA cap_cmim w=20u l=20u
XMA1N CKA CLK VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMA2N CKA CK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMA1P PA CLK VDD VDD sg13_lv_pmos w=48u l=0.13u ng=12
XMA2P CKA CK PA VDD sg13_lv_pmos w=48u l=0.13u ng=12
.ends bootsw_ma2n_4um
