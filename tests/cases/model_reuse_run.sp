* run at tt, 1.2 V, 25 C
.lib /kit/models/cornerMOSlv.lib mos_tt
.option seed=1
.temp 25
.param vdd=1.2
.param vin=3.3
.param iload=0.001
.include cells.spice
.param vin   = 3.3
.param t_end = 3.45u
vsup   vsup    0       {vin}
xdut   vin_p vdd_p 0 vout clk_p pd_p vref_p hake_rail
.control
save v(vout)  i(vmin)
tran 0.5n $&t_end
print efficiency_pct
echo "activity window from 2.85u to 3.45u"
.endc
.end
