.subckt ring vreg vss p0 p1 p2 p3 p4 p5 p6 p7 b0 b1 b2 b3

* NODE p0
XMN0 p0 p3 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ minimum length, twice it missed 800 MHz at V_mid
XMP0 p0 p3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ lvt at its minimum length, 2.5 times the NMOS
XML0 p0 p4 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ a quarter of the main inverter, enough to hold the two rails apart
XMK0 p0 p4 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ a quarter of the main inverter
XC00 p0 s00 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 $ smallest MIM cell, each unit slows the ring about 5%
XS00 s00 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ on resistance well below the unit's reactance at 1 GHz
XC01 p0 s01 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ 2 units
XS01 s01 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ 2 units
XC02 p0 s02 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ 4 units
XS02 s02 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ 4 units
XC03 p0 s03 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ 8 units
XS03 s03 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ 8 units
CW0 p0 vss 8f $ 40 um of met1 to the restorers at 0.2 fF/um

* NODE p1
XMN1 p1 p4 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ as XMN0
XMP1 p1 p4 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ as XMP0
XML1 p1 p5 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as XML0
XMK1 p1 p5 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ as XMK0
XC10 p1 s10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 $ 1 units
XS10 s10 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 units
XC11 p1 s11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ 2 units
XS11 s11 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ 2 units
XC12 p1 s12 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ 4 units
XS12 s12 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ 4 units
XC13 p1 s13 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ 8 units
XS13 s13 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ 8 units
CW1 p1 vss 8f $ 40 um of met1 to the restorers at 0.2 fF/um

* NODE p2
XMN2 p2 p5 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ as XMN0
XMP2 p2 p5 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ as XMP0
XML2 p2 p6 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as XML0
XMK2 p2 p6 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ as XMK0
XC20 p2 s20 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 $ 1 units
XS20 s20 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 units
XC21 p2 s21 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ 2 units
XS21 s21 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ 2 units
XC22 p2 s22 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ 4 units
XS22 s22 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ 4 units
XC23 p2 s23 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ 8 units
XS23 s23 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ 8 units
CW2 p2 vss 8f $ 40 um of met1 to the restorers at 0.2 fF/um

* NODE p3
XMN3 p3 p6 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ as XMN0
XMP3 p3 p6 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ as XMP0
XML3 p3 p7 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as XML0
XMK3 p3 p7 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ as XMK0
XC30 p3 s30 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 $ 1 units
XS30 s30 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 units
XC31 p3 s31 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ 2 units
XS31 s31 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ 2 units
XC32 p3 s32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ 4 units
XS32 s32 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ 4 units
XC33 p3 s33 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ 8 units
XS33 s33 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ 8 units
CW3 p3 vss 8f $ 40 um of met1 to the restorers at 0.2 fF/um

* NODE p4
XMN4 p4 p7 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ as XMN0
XMP4 p4 p7 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ as XMP0
XML4 p4 p0 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as XML0
XMK4 p4 p0 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ as XMK0
XC40 p4 s40 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 $ 1 units
XS40 s40 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 units
XC41 p4 s41 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ 2 units
XS41 s41 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ 2 units
XC42 p4 s42 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ 4 units
XS42 s42 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ 4 units
XC43 p4 s43 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ 8 units
XS43 s43 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ 8 units
CW4 p4 vss 8f $ 40 um of met1 to the restorers at 0.2 fF/um

* NODE p5
XMN5 p5 p0 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ as XMN0
XMP5 p5 p0 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ as XMP0
XML5 p5 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as XML0
XMK5 p5 p1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ as XMK0
XC50 p5 s50 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 $ 1 units
XS50 s50 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 units
XC51 p5 s51 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ 2 units
XS51 s51 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ 2 units
XC52 p5 s52 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ 4 units
XS52 s52 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ 4 units
XC53 p5 s53 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ 8 units
XS53 s53 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ 8 units
CW5 p5 vss 8f $ 40 um of met1 to the restorers at 0.2 fF/um

* NODE p6
XMN6 p6 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ as XMN0
XMP6 p6 p1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ as XMP0
XML6 p6 p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as XML0
XMK6 p6 p2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ as XMK0
XC60 p6 s60 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 $ 1 units
XS60 s60 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 units
XC61 p6 s61 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ 2 units
XS61 s61 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ 2 units
XC62 p6 s62 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ 4 units
XS62 s62 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ 4 units
XC63 p6 s63 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ 8 units
XS63 s63 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ 8 units
CW6 p6 vss 8f $ 40 um of met1 to the restorers at 0.2 fF/um

* NODE p7
XMN7 p7 p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ as XMN0
XMP7 p7 p2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ as XMP0
XML7 p7 p3 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as XML0
XMK7 p7 p3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ as XMK0
XC70 p7 s70 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 $ 1 units
XS70 s70 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 units
XC71 p7 s71 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ 2 units
XS71 s71 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ 2 units
XC72 p7 s72 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ 4 units
XS72 s72 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ 4 units
XC73 p7 s73 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ 8 units
XS73 s73 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ 8 units
CW7 p7 vss 8f $ 40 um of met1 to the restorers at 0.2 fF/um

* BAND LINES
CWB0 b0 vss 20f $ 100 um across the bank at 0.2 fF/um
CWB1 b1 vss 20f $ 100 um across the bank at 0.2 fF/um
CWB2 b2 vss 20f $ 100 um across the bank at 0.2 fF/um
CWB3 b3 vss 20f $ 100 um across the bank at 0.2 fF/um

.ends ring
