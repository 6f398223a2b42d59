* ---------------------------------------------------------------------------
* nodes.cir    CFLY, COUT and the parasitic capacitance of TOP and BOT
* ---------------------------------------------------------------------------

.param vout_nom = 1.2
.param t_edge   = 5n
.csparam vout_nom = {vout_nom}

* Every switch is off (S1 gates at VIN, S3 at VOUT, S4 and segments at 0).
* BOT swings 0 to VOUT from 2 ns while TOP stays at VOUT; then TOP swings
* VOUT to VIN from 12 ns while BOT stays at VOUT; then VOUT rises by 50 mV
* from 22 ns. The charge of each source over each edge gives CFLY, the
* capacitance of each node to everything but the other plate, and COUT.
vvin    vin     0       {vin}
vbot    bot     0       pwl(0 0 2n 0 {2n + t_edge} {vout_nom})
vtop    top     0       pwl(0 {vout_nom} 12n {vout_nom} {12n + t_edge} {vin})
vvout   vout    0       pwl(0 {vout_nom} 22n {vout_nom} {22n + t_edge} {vout_nom + 50m})

xps     vin top bot vout vin vin vin vout vout 0 0 0 power_stage
xseg    bot vout 0 0 0 0 seg_switch

.control
set num_threads=1
save i(vbot) i(vtop) i(vvout)
tran 20p 30n

let q_bot = -integ(i(vbot))
let q_top = -integ(i(vtop))
let q_out = -integ(i(vvout))
meas tran qb1 find q_bot at=10n
meas tran qt1 find q_top at=10n
meas tran qb2 find q_bot at=20n
meas tran qt2 find q_top at=20n
meas tran qo2 find q_out at=20n
meas tran qo3 find q_out at=29.9n
let swing_top = @vvin[dc] - $&vout_nom
let c_fly_pf   = -1e12*qt1/$&vout_nom
let c_bot_pf   = 1e12*(qb1 + qt1)/$&vout_nom
let c_top_pf   = 1e12*((qt2 - qt1) + (qb2 - qb1))/swing_top
let c_out_pf   = 1e12*(qo3 - qo2)/50m
print c_fly_pf c_bot_pf c_top_pf c_out_pf
.endc
.end
