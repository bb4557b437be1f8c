.subckt cp vdd vss ib up upb dn dnb fup fdn t0 t1 t2 t3 t4 t5 out

* UP REFERENCE
XMPD ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 $ 0.5 uA a unit, long for flat output
XCPB ib vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds the mirror gate against steering kicks

* DOWN REFERENCE
XMPR nbias ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 $ 10 uA into the NMOS reference
XMCR nbias vcn nsr vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 $ same density as XMCN at T = 32
XMSR nsr vdd nref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the trim switch of the 12 uA leg
XMNR nref nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 $ 0.5 uA a unit
XCNB nbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds the mirror gate against steering kicks

* CASCODE BIAS
XMPC vcn ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ 2 uA is enough for a gate line
XMNC vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode puts the legs near 0.2 V

* TRIM INVERTERS
XIT0 t0 vss vss vdd vdd t0b sky130_fd_sc_hd__inv_1 $ static inputs, smallest cell
XIT1 t1 vss vss vdd vdd t1b sky130_fd_sc_hd__inv_1 $ as XIT0
XIT2 t2 vss vss vdd vdd t2b sky130_fd_sc_hd__inv_1 $ as XIT0
XIT3 t3 vss vss vdd vdd t3b sky130_fd_sc_hd__inv_1 $ as XIT0
XIT4 t4 vss vss vdd vdd t4b sky130_fd_sc_hd__inv_1 $ as XIT0
XIT5 t5 vss vss vdd vdd t5b sky130_fd_sc_hd__inv_1 $ as XIT0
XIFU fup vss vss vdd vdd fupb sky130_fd_sc_hd__inv_1 $ as XIT0
XIFD fdn vss vss vdd vdd fdnb sky130_fd_sc_hd__inv_1 $ as XIT0

* UP LEGS
XMP0 u0 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 $ 1.5 uA
XMP1 u1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 $ 3 uA
XMP2 u2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 $ 6 uA
XMP3 u3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24 $ 12 uA
XMP4 u4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=48 $ 24 uA
XMP5 u5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=96 $ 48 uA
XTP0 u0 t0b xu vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, since an off switch at 125 C leaks 20 nA/um at l=0.15
XTP1 u1 t1b xu vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XTP0
XTP2 u2 t2b xu vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XTP0
XTP3 u3 t3b xu vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XTP0
XTP4 u4 t4b xu vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XTP0
XTP5 u5 t5b xu vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 40 mV at 48 uA

* DOWN LEGS
XMN0 d0 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 $ 1.5 uA
XMN1 d1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 $ 3 uA
XMN2 d2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 $ 6 uA
XMN3 d3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24 $ 12 uA
XMN4 d4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=48 $ 24 uA
XMN5 d5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=96 $ 48 uA
XTN0 d0 t0 ns vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long for low leakage when off
XTN1 d1 t1 ns vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XTN0
XTN2 d2 t2 ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XTN0
XTN3 d3 t3 ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XTN0
XTN4 d4 t4 ns vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XTN0
XTN5 d5 t5 ns vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 10 mV at 48 uA
XMCN xd vcn ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24 $ shared cascode, the NMOS legs alone are too soft

* STEERING GATES
* Every PFD signal passes the same a21o input (A1), so up, upb, dn and dnb keep their relative timing.
* With fup and fdn both set, force down wins.
XFS fdn fup vss vss vdd vdd fsel sky130_fd_sc_hd__and2b_1 $ static, smallest cell
XGUO upb fupb fdn vss vss vdd vdd guo sky130_fd_sc_hd__a21o_2 $ drive 2 for a 10 um switch gate
XGUD up fdnb fsel vss vss vdd vdd gud sky130_fd_sc_hd__a21o_2 $ as XGUO
XGDO dn fupb fdn vss vss vdd vdd gdo sky130_fd_sc_hd__a21o_2 $ as XGUO
XGDD dnb fdnb fsel vss vss vdd vdd gdd sky130_fd_sc_hd__a21o_2 $ as XGUO

* STEERING SWITCHES
XSUO out guo xu vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.1 V at 95 uA and 1.2 V out
XSUD dump gud xu vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XSUO
XSDO out gdo xd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps the cascode saturated at 0.5 V out
XSDD dump gdd xd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XSDO

* DUMP AMPLIFIER
XAN0 tn nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 $ 10 uA tail
XAN1 an dump tn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide and low threshold for 0.5 V input
XAN2 g out tn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XAN1
XAP3 an an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold keeps the pair drains high
XAP4 g an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XAP3

* Class-A output: the sink must take the whole up current while a down pulse dumps it.
XAO1 dump g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=26 $ load density, so g sits at an
XAO2 dump nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=260 $ 130 uA, above the largest code
XRZ g gz vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ 1.5 kOhm, above 1/gm of XAO1, moves the zero left
XCC gz dump sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF Miller capacitor
XCDU dump vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF smooths the dump node through a pulse

* WIRES
CWIB ib vss 7f $ 60 um mirror gate line at 0.12 fF/um
CWNB nbias vss 7f $ 60 um
CWCN vcn vss 4f $ 30 um cascode gate line
CWXU xu vss 4f $ 30 um leg summing line
CWXD xd vss 4f $ 30 um
CWGT guo vss 8f $ four 60 um gate lines
CWGU gud vss 8f
CWGD gdo vss 8f
CWGE gdd vss 8f
CWDU dump vss 5f $ 40 um
CWOU out vss 5f $ 40 um
.ends cp
