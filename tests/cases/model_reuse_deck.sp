* model_reuse_deck.sp    stands in for benches/regulation.sp in the reuse tests
.param vin   = 3.3
.param t_end = 3.45u
.include $ROOT/benches/board.inc
xdut   vin_p vdd_p 0 vout clk_p pd_p vref_p hake_rail
.control
save v(vout)
+ i(vmin)
tran 0.5n $&t_end
print efficiency_pct
echo "activity window from 2.85u to 3.45u"
.endc
.end
