* ------------------------------------------------------------------------------
* nanbgr_core.spice: PTAT core with level-shifted mirror drive
* ------------------------------------------------------------------------------

.subckt nanbgr_core VREG VSS pgate ngate ota_out vref vbe vptat dp

* ------------------------------------------------------------------------------
* Mirror units and cascodes
* ------------------------------------------------------------------------------
* Each mirror device is 600 um2 at 0.3 V overdrive for matching, drawn as two
* 15/20 halves in one common-centroid row (C1 D E PD C2 A B, then mirrored),
* and each half is its own instance here with its own mismatch draw. Cascode
* wells sit on their own sources so they see no body effect at ss, -40 C; each
* cascode is two 15/4 halves, one above each half of its mirror device.

XMA_1    sa     pgate VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ branch A, first half
XMA_2    sa     pgate VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ branch A, second half
XMB_1    sb     pgate VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ branch B, first half
XMB_2    sb     pgate VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ branch B, second half

XMC1_1   sc1    pgate VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ branch C, first of two, first half
XMC1_2   sc1    pgate VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ branch C, first of two, second half
XMC2_1   sc2    pgate VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ branch C, second of two, first half
XMC2_2   sc2    pgate VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ branch C, second of two, second half

XMD_1    sd     pgate VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ branch D, first half
XMD_2    sd     pgate VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ branch D, second half
XME_1    nbias  pgate VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ bias branch (no cascode: pcas hangs on it), first half
XME_2    nbias  pgate VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ bias branch, second half

XMAC_1   vbe    pcas  sa   sa   sky130_fd_pr__pfet_g5v0d10v5 w=15 l=4 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ short cascode, low VSG, first half
XMAC_2   vbe    pcas  sa   sa   sky130_fd_pr__pfet_g5v0d10v5 w=15 l=4 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ short cascode, low VSG, second half
XMBC_1   nb_top pcas  sb   sb   sky130_fd_pr__pfet_g5v0d10v5 w=15 l=4 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ matched to XMAC, first half
XMBC_2   nb_top pcas  sb   sb   sky130_fd_pr__pfet_g5v0d10v5 w=15 l=4 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ matched to XMAC, second half
XMC1C_1  vbg    pcas  sc1  sc1  sky130_fd_pr__pfet_g5v0d10v5 w=15 l=4 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ matched to XMAC, first half
XMC1C_2  vbg    pcas  sc1  sc1  sky130_fd_pr__pfet_g5v0d10v5 w=15 l=4 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ matched to XMAC, second half
XMC2C_1  vbg    pcas  sc2  sc2  sky130_fd_pr__pfet_g5v0d10v5 w=15 l=4 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ matched to XMAC, first half
XMC2C_2  vbg    pcas  sc2  sc2  sky130_fd_pr__pfet_g5v0d10v5 w=15 l=4 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ matched to XMAC, second half
XMDC_1   vptat  pcas  sd   sd   sky130_fd_pr__pfet_g5v0d10v5 w=15 l=4 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ matched to XMAC, first half
XMDC_2   vptat  pcas  sd   sd   sky130_fd_pr__pfet_g5v0d10v5 w=15 l=4 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ matched to XMAC, second half

* ------------------------------------------------------------------------------
* Level shift from the OTA to the mirror gate
* ------------------------------------------------------------------------------
* pgate is a diode node, so it follows VREG and the core current stays
* regulated for any VREG up to VDD.

XMPD_1   pgate  pgate VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ mirror input, one unit in two halves
XMPD_2   pgate  pgate VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 nf=1 ad=7.5 as=7.5 pd=31 ps=31 $ mirror input, second half
XMLS1 pgate ngate ls1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1 ad=5 as=5 pd=21 ps=21 $ same density as the OTA load
XMLS2 ls1   ngate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1 ad=5 as=5 pd=21 ps=21 $ lower half of XMLS1
XMLS3 pgate ngate ls3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1 ad=5 as=5 pd=21 ps=21 $ second finger, 2 uA in all
XMLS4 ls3   ngate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1 ad=5 as=5 pd=21 ps=21 $ lower half of XMLS3

* pgate follows fast VREG steps through the XCPG units, so the mirror and the feed copy
* taken from pgate do not jump with VREG.
XCPG1 pgate VREG sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 4 pF in four units, the MIM generator stops at 30 um
XCPG2 pgate VREG sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ XCPG unit
XCPG3 pgate VREG sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ XCPG unit
XCPG4 pgate VREG sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ XCPG unit

* Dominant pole of the core loop
XCNG1 ngate VSS  sky130_fd_pr__cap_mim_m3_1 w=26.67 l=26.67 $ 13 pF in nine units: crossover near 50 kHz, well below the pgate pole
XCNG2 ngate VSS  sky130_fd_pr__cap_mim_m3_1 w=26.67 l=26.67 $ XCNG unit
XCNG3 ngate VSS  sky130_fd_pr__cap_mim_m3_1 w=26.67 l=26.67 $ XCNG unit
XCNG4 ngate VSS  sky130_fd_pr__cap_mim_m3_1 w=26.67 l=26.67 $ XCNG unit
XCNG5 ngate VSS  sky130_fd_pr__cap_mim_m3_1 w=26.67 l=26.67 $ XCNG unit
XCNG6 ngate VSS  sky130_fd_pr__cap_mim_m3_1 w=26.67 l=26.67 $ XCNG unit
XCNG7 ngate VSS  sky130_fd_pr__cap_mim_m3_1 w=26.67 l=26.67 $ XCNG unit
XCNG8 ngate VSS  sky130_fd_pr__cap_mim_m3_1 w=26.67 l=26.67 $ XCNG unit
XCNG9 ngate VSS  sky130_fd_pr__cap_mim_m3_1 w=26.67 l=26.67 $ XCNG unit

* ------------------------------------------------------------------------------
* Bias: cascode gate and OTA tail
* ------------------------------------------------------------------------------

XMNB  nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=1 ad=2 as=2 pd=9 ps=9 $ takes the 2 uA bias branch
XMNC  pcas  nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=1 as=1 pd=5 ps=5 $ half width, 1 uA
XMNP  pbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=1 as=1 pd=5 ps=5 $ half width, 1 uA
XMPC  pcas  pcas VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 nf=1 ad=2 as=2 pd=9 ps=9 $ VSG near VTH + 2 Vov of a unit
XMPB  pbias pbias VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=1 ad=50 as=50 pd=201 ps=201 $ same device as the OTA tail units

* ------------------------------------------------------------------------------
* PNPs and resistors
* ------------------------------------------------------------------------------

XQ0  VSS VSS vbe sky130_fd_pr__pnp_05v5_W3p40L3p40 $ single unit, centre of the 3x3
XQ1A VSS VSS e1  sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units around Q0
XQ1B VSS VSS e1  sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units around Q0
XQ1C VSS VSS e1  sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units around Q0
XQ1D VSS VSS e1  sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units around Q0
XQ1E VSS VSS e1  sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units around Q0
XQ1F VSS VSS e1  sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units around Q0
XQ1G VSS VSS e1  sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units around Q0
XQ1H VSS VSS e1  sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units around Q0
XQ2  VSS VSS e2  sky130_fd_pr__pnp_05v5_W3p40L3p40 $ output PNP, 4 uA

* Every resistor is made of 0.69 um units in one orientation. R2, R3, R4 and
* R_ptat share the 13.1 um unit and are interleaved in the array, so their
* ratios hold. R5 is long units of the same width.

XR2_1    nb_top  r2_1    VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ 6.7 kohm unit, R2 = 4 units for 2 uA
XR2_2    r2_1    r2_2    VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R2 unit
XR2_3    r2_2    r2_3    VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R2 unit
XR2_4    r2_3    e1      VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R2 unit

XR3_1    vbg     r3_1    VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R3 = 19 units, 2 R3 / R2 = 9.5 sets the TC
XR3_2    r3_1    r3_2    VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R3 unit
XR3_3    r3_2    r3_3    VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R3 unit
XR3_4    r3_3    r3_4    VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R3 unit
XR3_5    r3_4    r3_5    VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R3 unit
XR3_6    r3_5    r3_6    VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R3 unit
XR3_7    r3_6    r3_7    VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R3 unit
XR3_8    r3_7    r3_8    VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R3 unit
XR3_9    r3_8    r3_9    VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R3 unit
XR3_10   r3_9    r3_10   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R3 unit
XR3_11   r3_10   r3_11   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R3 unit
XR3_12   r3_11   r3_12   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R3 unit
XR3_13   r3_12   r3_13   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R3 unit
XR3_14   r3_13   r3_14   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R3 unit
XR3_15   r3_14   r3_15   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R3 unit
XR3_16   r3_15   r3_16   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R3 unit
XR3_17   r3_16   r3_17   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R3 unit
XR3_18   r3_17   r3_18   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R3 unit
XR3_19   r3_18   e2      VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R3 unit

XR4      vbg     vref    VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ trim segment, one unit

XR5_1    vref    r5_1    VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 = 48 long units, 39 (R3 + R4) for 1.200 V
XR5_2    r5_1    r5_2    VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_3    r5_2    r5_3    VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_4    r5_3    r5_4    VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_5    r5_4    r5_5    VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_6    r5_5    r5_6    VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_7    r5_6    r5_7    VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_8    r5_7    r5_8    VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_9    r5_8    r5_9    VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_10   r5_9    r5_10   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_11   r5_10   r5_11   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_12   r5_11   r5_12   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_13   r5_12   r5_13   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_14   r5_13   r5_14   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_15   r5_14   r5_15   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_16   r5_15   r5_16   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_17   r5_16   r5_17   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_18   r5_17   r5_18   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_19   r5_18   r5_19   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_20   r5_19   r5_20   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_21   r5_20   r5_21   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_22   r5_21   r5_22   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_23   r5_22   r5_23   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_24   r5_23   r5_24   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_25   r5_24   r5_25   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_26   r5_25   r5_26   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_27   r5_26   r5_27   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_28   r5_27   r5_28   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_29   r5_28   r5_29   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_30   r5_29   r5_30   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_31   r5_30   r5_31   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_32   r5_31   r5_32   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_33   r5_32   r5_33   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_34   r5_33   r5_34   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_35   r5_34   r5_35   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_36   r5_35   r5_36   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_37   r5_36   r5_37   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_38   r5_37   r5_38   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_39   r5_38   r5_39   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_40   r5_39   r5_40   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_41   r5_40   r5_41   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_42   r5_41   r5_42   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_43   r5_42   r5_43   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_44   r5_43   r5_44   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_45   r5_44   r5_45   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_46   r5_45   r5_46   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_47   r5_46   r5_47   VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit
XR5_48   r5_47   VSS     VSS sky130_fd_pr__res_high_po_0p69 l=231.7 $ R5 unit

XRP_1    vptat   rp_1    VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat = 40 units, 10 R2
XRP_2    rp_1    rp_2    VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_3    rp_2    rp_3    VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_4    rp_3    rp_4    VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_5    rp_4    rp_5    VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_6    rp_5    rp_6    VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_7    rp_6    rp_7    VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_8    rp_7    rp_8    VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_9    rp_8    rp_9    VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_10   rp_9    rp_10   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_11   rp_10   rp_11   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_12   rp_11   rp_12   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_13   rp_12   rp_13   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_14   rp_13   rp_14   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_15   rp_14   rp_15   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_16   rp_15   rp_16   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_17   rp_16   rp_17   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_18   rp_17   rp_18   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_19   rp_18   rp_19   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_20   rp_19   rp_20   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_21   rp_20   rp_21   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_22   rp_21   rp_22   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_23   rp_22   rp_23   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_24   rp_23   rp_24   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_25   rp_24   rp_25   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_26   rp_25   rp_26   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_27   rp_26   rp_27   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_28   rp_27   rp_28   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_29   rp_28   rp_29   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_30   rp_29   rp_30   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_31   rp_30   rp_31   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_32   rp_31   rp_32   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_33   rp_32   rp_33   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_34   rp_33   rp_34   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_35   rp_34   rp_35   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_36   rp_35   rp_36   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_37   rp_36   rp_37   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_38   rp_37   rp_38   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_39   rp_38   rp_39   VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit
XRP_40   rp_39   VSS     VSS sky130_fd_pr__res_high_po_0p69 l=13.1 $ R_ptat unit


* ------------------------------------------------------------------------------
* Core OTA
* ------------------------------------------------------------------------------

XOTA VREG VSS vbe nb_top ota_out pbias dp nanbgr_core_ota

.ends nanbgr_core
