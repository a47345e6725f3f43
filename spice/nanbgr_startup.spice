* ------------------------------------------------------------------------------
* nanbgr_startup.spice: start-up with a held ngate and delayed release
* ------------------------------------------------------------------------------

.subckt nanbgr_startup VDD VSS VREG vtap vref pgate ngate sgate dp

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------
* en is pulled up from VDD by a weak stack and pulled down only when a copy of
* the core current flows, VREG/2 is above an NMOS threshold and VREF is above
* one too. The core's cascode and OTA bias lag pgate by several microseconds,
* so the copy alone would release while VREF is still near 0 V. en carries
* 25 mV per volt of VDD ripple at 100 kHz, so the VREF device sits at the foot
* of the stack, where its channel sees the least of it.
* While XMSG holds sgate at VSS, the shunt OTA's input XMinp draws current from
* VREG through XMinn into XMSG, which holds vtap near XMinp's threshold. XMDV
* is drawn as the halves of XMinp, so it turns on at a lower vtap than that clamp.

XMW1   en     VSS    w1     VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak pull-up, half the threshold
XMW2   w1     VSS    w2     VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ second of six in series
XMW3   w2     VSS    w3     VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ third of six in series
XMW4   w3     VSS    w4     VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ fourth of six in series
XMW5   w4     VSS    w5     VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ fifth of six in series
XMW6   w5     VSS    VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ sixth of six in series

* Hysteresis
* Half the pull-up is gated by enb and leaves en once the start-up releases.
* With one fixed pull-up, en, the VREG feed and the detector formed a linear
* loop that could hold VREG at the detector's threshold with en half way.
* The fixed half still re-engages the start-up on a loss of VREG or of the
* core current.
XMK1   en     enb    k1     VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ as XMW1, same threshold when engaged
XMK2   k1     enb    k2     VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ second of six in series
XMK3   k2     enb    k3     VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ third of six in series
XMK4   k3     enb    k4     VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ fourth of six in series
XMK5   k4     enb    k5     VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ fifth of six in series
XMK6   k5     enb    VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ sixth of six in series

XMS    sn     pgate  VREG   VREG   sky130_fd_pr__pfet_g5v0d10v5  w=15    l=20  nf=1 ad=7.5  as=7.5  pd=31   ps=31   $ half a mirror unit, 1 uA copy
XMNS   sn     sn     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=2     l=8   nf=1 ad=1    as=1    pd=5    ps=5    $ diode for the copy
XMDV_a en     vtap   dv     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=10    l=2   nf=1 ad=5    as=5    pd=21   ps=21   $ drawn as XMinp_a, conducts before the shunt OTA clamps VREG
XMDV_b en     vtap   dv     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=10    l=2   nf=1 ad=5    as=5    pd=21   ps=21   $ second half, drawn as XMinp_b
XMD    dv     sn     dd     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=8     l=8   nf=1 ad=4    as=4    pd=17   ps=17   $ 4x the diode, beats the pull-up
XMDR   dd     vref   dk     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=16    l=1   nf=1 ad=8    as=8    pd=33   ps=33   $ wide, for its small VTH margin at ss, -40 C
XMDK   dk     ok     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=1   nf=1 ad=2    as=2    pd=9    ps=9    $ switch, gate driven rail to rail
XMDH   dk     holdb  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=1   nf=1 ad=2    as=2    pd=9    ps=9    $ bypass while the hold sets ngate

* Core OTA at work
* Every level above is also passed by a low state in which VREG = 2 VREF sits
* near 1.7 V, the core OTA's input pair is cut off and ngate floats. Only a
* working OTA carries tail current through its load, so a copy of the load
* current (from dp) is set against a copy of the mirror current (from pgate),
* and ok is high only while the load copy wins. The load copy is 7.5 times the
* other when the OTA is balanced, because an OTA that is still slewing at the
* release steers most of its tail away from dp. In the low state dp carries
* next to nothing. While the hold sets ngate the replica, not the OTA, sets
* VREF, so the condition is bypassed until the hold ends.
XMOA   okn    dp     oks    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=2.5   l=20  nf=1 ad=1.25 as=1.25 pd=6    ps=6    $ quarter of the OTA load, upper half
XMOB   oks    dp     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=2.5   l=20  nf=1 ad=1.25 as=1.25 pd=6    ps=6    $ lower half, 0.25 uA
XMOP   okn    pgate  VREG   VREG   sky130_fd_pr__pfet_g5v0d10v5  w=0.5   l=20  nf=1 ad=0.25 as=0.25 pd=2    ps=2    $ a sixtieth of a mirror unit, 0.03 uA
XMOIP  ok     okn    VREG   VREG   sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=1   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ buffer on VREG
XMOIN  ok     okn    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=1   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ buffer on VREG

* Inverter
XMIP   enb    en     VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=1   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, no load but gates
XMIN   enb    en     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=1   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, no load but gates

* ------------------------------------------------------------------------------
* Release delay
* ------------------------------------------------------------------------------
* hold is pulled low at once by en and charged by half the PTAT current once
* en falls, so the ngate hold outlasts en by up to about 8 us (cold, high R
* and C). By then the core OTA has its tail current and the shunt has brought
* VREG down from VDD. Released earlier, the OTA drove ngate 60 mV high and VREF
* overshot by 15 %. A second capacitor unit doubled the delay and put the
* start-up time past 50 us at -40 C with high R and C.

XMHN   hold   en     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=2     l=1   nf=1 ad=1    as=1    pd=5    ps=5    $ engages at once, beats XMHF
XMHM   hold   pb     VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5  w=1     l=8   nf=1 ad=0.5  as=0.5  pd=3    ps=3    $ half the PTAT current sets the delay
XCH1   hold   VSS                  sky130_fd_pr__cap_mim_m3_1    w=30 l=30 $ one unit, about 8 us at the cold end

* VREG out of regulation
* sgate falls to VSS whenever VREG is below 2 VREF, as in a VDD dip or a slow
* ramp, while the core OTA winds ngate up for lack of headroom. The hold is
* then taken again, and ends up to about 8 us after VREG is back in regulation.
XMRP1  lowreg VSS    r2     VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak pull-up, about 1 uA at 5 V
XMRP2  r2     VSS    r3     VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ second of four in series
XMRP3  r3     VSS    r4     VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ third of four in series
XMRP4  r4     VSS    VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ fourth of four in series
XMRN   lowreg sgate  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=32    l=4   nf=1 ad=16   as=16   pd=65   ps=65   $ shunt's L, 8 squares trip well below its VGS
XMHR   hold   lowreg VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=2     l=1   nf=1 ad=1    as=1    pd=5    ps=5    $ as XMHN, beats XMHF

* Three inverters, the first with feedback so hold snaps once it trips
XMJP   holdb  hold   VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=10  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long, hold crosses its threshold slowly
XMJN   holdb  hold   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=10  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long, hold crosses its threshold slowly
XMHF   hold   holdb  VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=1   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ snaps hold high
XMLP   holdd  holdb  VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=1   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, no load but gates
XMLN   holdd  holdb  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=1   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, no load but gates
XMMP   holdn  holdd  VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=1   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, no load but gates
XMMN   holdn  holdd  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=1   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, no load but gates

* ------------------------------------------------------------------------------
* PTAT bias
* ------------------------------------------------------------------------------
* A beta multiplier, so the hold level and the delay follow the core current
* over temperature. A VGS over a resistor fell well short of the core current
* at 125 C and slowed the start past 50 us.

XMP1   pb     pb     VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5  w=2     l=8   nf=1 ad=1    as=1    pd=5    ps=5    $ mirror input
XMP2   na     pb     VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5  w=2     l=8   nf=1 ad=1    as=1    pd=5    ps=5    $ mirror output, 1:1
XMN1   na     na     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=2   nf=1 ad=2    as=2    pd=9    ps=9    $ one unit, weak inversion
XMN2A  pb     na     ns     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=2   nf=1 ad=2    as=2    pd=9    ps=9    $ eight units against one
XMN2B  pb     na     ns     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=2   nf=1 ad=2    as=2    pd=9    ps=9    $ XMN2 unit
XMN2C  pb     na     ns     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=2   nf=1 ad=2    as=2    pd=9    ps=9    $ XMN2 unit
XMN2D  pb     na     ns     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=2   nf=1 ad=2    as=2    pd=9    ps=9    $ XMN2 unit
XMN2E  pb     na     ns     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=2   nf=1 ad=2    as=2    pd=9    ps=9    $ XMN2 unit
XMN2F  pb     na     ns     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=2   nf=1 ad=2    as=2    pd=9    ps=9    $ XMN2 unit
XMN2G  pb     na     ns     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=2   nf=1 ad=2    as=2    pd=9    ps=9    $ XMN2 unit
XMN2H  pb     na     ns     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=2   nf=1 ad=2    as=2    pd=9    ps=9    $ XMN2 unit
XRB    ns     VSS    VSS           sky130_fd_pr__res_high_po_0p35 l=100 $ sets the PTAT current, 100 kohm at 27 C

* Kick out of the zero-current state
XMQ1   sd     holdd  q1     VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak pull-up, under 3 uA at 5.5 V
XMQ2   q1     holdd  q2     VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ second of four in series
XMQ3   q2     holdd  q3     VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ third of four in series
XMQ4   q3     holdd  VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ fourth of four in series
XMQS   sd     na     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=32    l=2   nf=1 ad=16   as=16   pd=65   ps=65   $ eight XMN1 units, 4 uA beats the pull-up
XMQI   pb     sd     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ pulls the mirror on

* Off once released
XMPO   pb     holdn  VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=1   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ mirror off
XMNO   na     holdd  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=1   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ XMN units off
XMSO   sd     holdd  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=1   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ kick off

* ------------------------------------------------------------------------------
* ngate hold
* ------------------------------------------------------------------------------
* A follower and a sink hold ngate at the VGS of one level-shift finger
* carrying 1.1 times the PTAT current, about 90 % of the core current, so VREF
* waits 3 to 5 % below its final value. The sink opens one gate ahead of the
* follower, so ngate is not pulled down at the release.

XMRI   clamp  pb     VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5  w=2.2   l=8   nf=1 ad=1.1  as=1.1  pd=5.4  ps=5.4  $ replica bias 1.1:1, 1.2:1 overshot by 4.8 % at 125 C
XMFR   clamp  clamp  rep    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=2     l=1   nf=1 ad=1    as=1    pd=5    ps=5    $ follower replica
XMRA   rep    rep    r1     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=10    l=20  nf=1 ad=5    as=5    pd=21   ps=21   $ one level-shift finger, upper half
XMRB   r1     rep    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=10    l=20  nf=1 ad=5    as=5    pd=21   ps=21   $ one level-shift finger, lower half
XMFO   VDD    clamp  ngate  VSS    sky130_fd_pr__nfet_g5v0d10v5  w=12    l=1   nf=1 ad=6    as=6    pd=25   ps=25   $ six XMFR, carries the sink current at equal density
XMSK   ngate  rep    ks     VSS    sky130_fd_pr__nfet_g5v0d10v5  w=15    l=10  nf=1 ad=7.5  as=7.5  pd=31   ps=31   $ six replica fingers, 3 uA the OTA cannot outpull
XMSW   ks     holdb  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=1   nf=1 ad=2    as=2    pd=9    ps=9    $ opens the sink one gate ahead of the follower
XMCL   clamp  holdd  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=1   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ turns the follower off
XMRL   rep    holdd  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=1   nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ turns the sink off

* ------------------------------------------------------------------------------
* VREG feed and shunt hold
* ------------------------------------------------------------------------------

* The feed is gated by the hold, not by en, so it stays on until the hold
* ends. The core draws its full current from VREG a few microseconds before
* the prereg feed mirror catches up. Cut off at the release of en, the feed
* let VREG fall to 1.5 V, vtap passed back under XMDV and en engaged again
* for 3 to 6 us. Any later loss of VREG still takes the hold through lowreg.
XMF    VREG   holdd  VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5  w=1     l=4   nf=1 ad=0.5  as=0.5  pd=3    ps=3    $ 10 uA at 3.0 V, the shunt sinks it through the hold
XMSG   sgate  en     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5  w=1     l=1   nf=1 ad=0.5  as=0.5  pd=3    ps=3    $ holds the shunt off

.ends nanbgr_startup
