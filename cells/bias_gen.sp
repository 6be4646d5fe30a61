.subckt bias_gen BIAS_EN TEST_BIAS TRIM3 TRIM2 TRIM1 TRIM0 IBIAS_TEST IOUT VDDA VSS

* enable, on while either input is high
Xmpo1 nor_mid BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; minimum, static logic
Xmpo2 ENB TEST_BIAS nor_mid VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; minimum, static logic
Xmno1 ENB BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; minimum, static logic
Xmno2 ENB TEST_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; minimum, static logic
Xmpi EN ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; long L: off while idle, 0.3 uA leak at 125 C with 0.15
Xmni EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; drives five switch gates

* supply header
Xmph VDDP ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; 22 mV at 50 uA, long L against idle leakage

* beta multiplier core
Xmp1 VN VP VDDP VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; low Vt for headroom at 1.7 V, L = 1.5 for 2.4% per 100 mV of supply
Xmp2 VP VP VDDP VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; as mp1
Xmn1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; W/L 0.5 keeps 0.3 V overdrive at 10 uA
Xmn2a VP VN NS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; K = 4, one unit of four
Xmn2b VP VN NS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; K = 4, one unit of four
Xmn2c VP VN NS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; K = 4, one unit of four
Xmn2d VP VN NS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; K = 4, one unit of four

* trim network, current rises with code
* each low bit switches one step outside the bit 3 shunt and, for bits 0 and 1,
* one inside the bit 2 shunt; the mix keeps every code step between 4.7% and 5.4%
* because a shunt shrinks the relative size of the steps inside it
Xr2c NS NA1 VSS sky130_fd_pr__res_high_po w=0.69 l=3.88 ; 2.35 kohm, outer part of bit 2
Xr2cs NS NM_2c VSS sky130_fd_pr__res_high_po w=0.69 l=5.25 ; 3 kohm shunt, swamps the switch
Xs2c NM_2c TRIM2 NA1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 420 ohm against the shunt
Xr1c NA1 NA2 VSS sky130_fd_pr__res_high_po w=0.69 l=2.17 ; 1.55 kohm, outer part of bit 1
Xr1cs NA1 NM_1c VSS sky130_fd_pr__res_high_po w=0.69 l=5.25 ; 3 kohm shunt, swamps the switch
Xs1c NM_1c TRIM1 NA2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 420 ohm against the shunt
Xr0c NA2 NI VSS sky130_fd_pr__res_high_po w=0.69 l=1.08 ; 1.04 kohm, outer part of bit 0
Xr0cs NA2 NM_0c VSS sky130_fd_pr__res_high_po w=0.69 l=5.25 ; 3 kohm shunt, swamps the switch
Xs0c NM_0c TRIM0 NI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 420 ohm against the shunt
Xrf2 NI NJ VSS sky130_fd_pr__res_high_po w=0.69 l=15.7 ; 7.92 kohm, sets the code 0 current
Xrf1 NJ NB1 VSS sky130_fd_pr__res_high_po w=0.69 l=11.62 ; 6 kohm, inner fixed part
Xr1a NB1 NB2 VSS sky130_fd_pr__res_high_po w=0.69 l=2.52 ; 1.71 kohm, inner part of bit 1
Xr1as NB1 NM_1a VSS sky130_fd_pr__res_high_po w=0.69 l=5.25 ; 3 kohm shunt, swamps the switch
Xs1a NM_1a TRIM1 NB2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 420 ohm against the shunt
Xr0a NB2 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=1.31 ; 1.14 kohm, inner part of bit 0
Xr0as NB2 NM_0a VSS sky130_fd_pr__res_high_po w=0.69 l=5.25 ; 3 kohm shunt, swamps the switch
Xs0a NM_0a TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 420 ohm against the shunt
Xrp2 NJ NM_p2 VSS sky130_fd_pr__res_high_po w=0.69 l=128.02 ; 60.8 kohm, bit 2 shunt, scales the inner steps
Xsp2 NM_p2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 420 ohm against 60.8 kohm
Xrp3 NI NM_p3 VSS sky130_fd_pr__res_high_po w=0.69 l=115.43 ; 54.9 kohm, bit 3 shunt
Xsp3 NM_p3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 420 ohm against 54.9 kohm

* idle clamps
Xmcp VP EN VDDP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; ties VP to the gated rail so no PMOS leaks while off
Xmcn VN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; minimum, clamp only
Xmcr VR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; minimum, clamp only
Xmcc VCASN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; minimum, clamp only

* start-up
Xmpx KICK ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak pull-up, 1.4 uA while on
Xmnx KICK VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pulls KICK down once VN is up
Xmrx KICK ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, clears KICK while off
Xmks VP KICK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; kicks VP down until the core conducts

* 20 uA reference branch, wide-swing cascode
Xmp3a VR VP VDDP VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; two units for 20 uA
Xmp3b VR VP VDDP VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; two units for 20 uA
Xmrc VR VCASN NR1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; wide for low Vdsat at a 0.5 V pin
Xmr NR1 VR NR2 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; long L for output resistance
Xmsr NR2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; power switch, 2 mV drop, same in every leg

* cascode bias
Xmp4 VCASN VP VDDP VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; one unit, 10 uA
Xmb VCASN VCASN NB VSS sky130_fd_pr__nfet_01v8 w=1.4 l=4 as=0.406 ad=0.406 ps=3.38 pd=3.38 ; sets VCASN for 0.3 V across mr
Xmsb NB EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; power switch

* master sink to the opamp
Xmoc IOUT VCASN NO1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; as mrc
Xmo NO1 VR NO2 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; as mr
Xmso NO2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; as msr

* test mirror
Xmtc IBIAS_TEST VCASN NT1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; as mrc
Xmt NT1 VR NT2 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; as mr
Xmst NT2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; as msr

* estimated wire loads
cw_vp VP VSS 10f
cw_vn VN VSS 10f
cw_ns NS VSS 5f
cw_vr VR VSS 10f
cw_vcasn VCASN VSS 10f
cw_kick KICK VSS 2f
cw_en EN VSS 5f
cw_enb ENB VSS 5f
cw_iout IOUT VSS 20f
cw_ibias_test IBIAS_TEST VSS 20f
.ends bias_gen
