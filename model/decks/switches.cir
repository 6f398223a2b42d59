* ---------------------------------------------------------------------------
* switches.cir    on-resistance of every power switch part and segment
* ---------------------------------------------------------------------------

.param vout_nom = 1.2
.param iprobe   = 1m

vvin    vin     0       {vin}
vvout   vout    0       {vout_nom}

* ---------------------------------------------------------------------------
* S1, VIN to TOP, with its ballast where it has one
* ---------------------------------------------------------------------------
* Off gates: S1 at VIN, S3 at VOUT, S4 at 0. BOT is held at VOUT so that no
* node floats; the capacitors are open at the operating point.
vbot1   bot1    0       {vout_nom}
is1s    top1s   0       {iprobe}
xs1s    vin top1s bot1 vout vin 0   vin vout vout 0 0  0 power_stage
is1l    top1l   0       {iprobe}
xs1l    vin top1l bot1 vout vin vin 0   vout vout 0 0  0 power_stage

* ---------------------------------------------------------------------------
* S3, TOP to VOUT, gate driven to VIN
* ---------------------------------------------------------------------------
vbot3   bot3    0       0
is3s    0       top3s   {iprobe}
xs3s    vin top3s bot3 vout vin vin vin vin  vout 0 0  0 power_stage
is3l    0       top3l   {iprobe}
xs3l    vin top3l bot3 vout vin vin vin vout vin  0 0  0 power_stage

* ---------------------------------------------------------------------------
* S4, BOT to VSS
* ---------------------------------------------------------------------------
vtop4   top4    0       {vout_nom}
is4s    0       bot4s   {iprobe}
xs4s    vin top4 bot4s vout vin vin vin vout vout vin 0   0 power_stage
is4l    0       bot4l   {iprobe}
xs4l    vin top4 bot4l vout vin vin vin vout vout 0   vin 0 power_stage

* ---------------------------------------------------------------------------
* S2 segments in their slot order, BOT to VOUT
* ---------------------------------------------------------------------------
iseg1   0       bseg1   {iprobe}
xseg1   bseg1   vout vin 0   0   0 seg_switch
iseg12  0       bseg12  {iprobe}
xseg12  bseg12  vout vin vin 0   0 seg_switch
iseg125 0       bseg125 {iprobe}
xseg125 bseg125 vout vin vin vin 0 seg_switch

.control
set num_threads=1
op
let r_s1_small_ohm  = (v(vin) - v(top1s))/@is1s[dc]
let r_s1_large_ohm  = (v(vin) - v(top1l))/@is1l[dc]
let r_s3_small_ohm  = (v(top3s) - v(vout))/@is3s[dc]
let r_s3_large_ohm  = (v(top3l) - v(vout))/@is3l[dc]
let r_s4_small_ohm  = v(bot4s)/@is4s[dc]
let r_s4_large_ohm  = v(bot4l)/@is4l[dc]
let r_seg1_ohm      = (v(bseg1) - v(vout))/@iseg1[dc]
let r_seg12_ohm     = (v(bseg12) - v(vout))/@iseg12[dc]
let r_seg125_ohm    = (v(bseg125) - v(vout))/@iseg125[dc]
print r_s1_small_ohm r_s1_large_ohm r_s3_small_ohm r_s3_large_ohm
print r_s4_small_ohm r_s4_large_ohm r_seg1_ohm r_seg12_ohm r_seg125_ohm
.endc
.end
