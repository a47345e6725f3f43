magic
# a transform with a letter O in a number
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect 0 0 10000 10000
use sky130_fd_pr__pfet_g5v0d10v5_AAAAAA  XMC1_1
timestamp 1700000000
transform 1 0 1000 0 1 4000
box -100 -100 100 100
use sky130_fd_pr__pfet_g5v0d10v5_AAAAAA  XMD_1
timestamp 1700000000
transform 1 0 1200 0 1 4000
box -100 -100 100 100
use sky130_fd_pr__pfet_g5v0d10v5_AAAAAA  XME_1
timestamp 1700000000
transform 1 0 1400 0 1 4000
box -100 -100 100 100
use sky130_fd_pr__pfet_g5v0d10v5_AAAAAA  XMPD_1
timestamp 1700000000
transform 1 0 1600 0 1 4000
box -100 -100 100 100
use sky130_fd_pr__pfet_g5v0d10v5_AAAAAA  XMC2_1
timestamp 1700000000
transform 1 0 1800 0 1 4000
box -100 -100 100 100
use sky130_fd_pr__pfet_g5v0d10v5_AAAAAA  XMA_1
timestamp 1700000000
transform 1 0 2000 0 1 4O00
box -100 -100 100 100
use sky130_fd_pr__pfet_g5v0d10v5_AAAAAA  XMB_1
timestamp 1700000000
transform 1 0 2200 0 1 4000
box -100 -100 100 100
use sky130_fd_pr__pfet_g5v0d10v5_AAAAAA  XMB_2
timestamp 1700000000
transform 1 0 2400 0 1 4000
box -100 -100 100 100
use sky130_fd_pr__pfet_g5v0d10v5_AAAAAA  XMA_2
timestamp 1700000000
transform 1 0 2600 0 1 4000
box -100 -100 100 100
use sky130_fd_pr__pfet_g5v0d10v5_AAAAAA  XMC2_2
timestamp 1700000000
transform 1 0 2800 0 1 4000
box -100 -100 100 100
use sky130_fd_pr__pfet_g5v0d10v5_AAAAAA  XMPD_2
timestamp 1700000000
transform 1 0 3000 0 1 4000
box -100 -100 100 100
use sky130_fd_pr__pfet_g5v0d10v5_AAAAAA  XME_2
timestamp 1700000000
transform 1 0 3200 0 1 4000
box -100 -100 100 100
use sky130_fd_pr__pfet_g5v0d10v5_AAAAAA  XMD_2
timestamp 1700000000
transform 1 0 3400 0 1 4000
box -100 -100 100 100
use sky130_fd_pr__pfet_g5v0d10v5_AAAAAA  XMC1_2
timestamp 1700000000
transform 1 0 3600 0 1 4000
box -100 -100 100 100
use sky130_fd_pr__pfet_g5v0d10v5_AAAAAA  XM2B
timestamp 1700000000
transform 1 0 1000 0 1 2000
box -100 -100 100 100
use sky130_fd_pr__pfet_g5v0d10v5_AAAAAA  XM1B
timestamp 1700000000
transform 1 0 1400 0 1 2000
box -100 -100 100 100
use sky130_fd_pr__pfet_g5v0d10v5_AAAAAA  XM1A
timestamp 1700000000
transform 1 0 1000 0 1 2400
box -100 -100 100 100
use sky130_fd_pr__pfet_g5v0d10v5_AAAAAA  XM2A
timestamp 1700000000
transform 1 0 1400 0 1 2400
box -100 -100 100 100
use sky130_fd_pr__nfet_g5v0d10v5_BBBBBB  XM3A
timestamp 1700000000
transform 1 0 1000 0 1 1000
box -100 -100 100 100
use sky130_fd_pr__nfet_g5v0d10v5_BBBBBB  XM4A
timestamp 1700000000
transform 1 0 1200 0 1 1000
box -100 -100 100 100
use sky130_fd_pr__nfet_g5v0d10v5_BBBBBB  XM4B
timestamp 1700000000
transform 1 0 1400 0 1 1000
box -100 -100 100 100
use sky130_fd_pr__nfet_g5v0d10v5_BBBBBB  XM3B
timestamp 1700000000
transform 1 0 1600 0 1 1000
box -100 -100 100 100
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  pnp $PDKPATH/libs.ref/sky130_fd_pr/mag
array 0 4 1288 0 4 1288
timestamp 1700000000
transform 1 0 5000 0 1 0
box 0 0 1340 1340
<< properties >>
string FIXED_BBOX 0 0 10000 10000
<< end >>
