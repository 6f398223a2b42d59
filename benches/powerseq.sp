hake-rail power sequencing, VIN and VDD in both orders with PD high and low
* ---------------------------------------------------------------------------
* powerseq.sp    supply ramps in both orders, PD high and low
* ---------------------------------------------------------------------------

.param vin   = 3.6
.param vdd   = 1.2

.include $ROOT/benches/board.inc

* PD comes from the host's own rail, so it can be high before VDD is up.
vpd    pds     0       {vdd}
rpd    pds     pd_p    1k

xdut   vin_p vdd_p 0 vout clk_p pd_p vref_p hake_rail

.control
set num_threads=1
save v(vout) v(vin_p) v(vdd_p) i(vmin) i(vmdd) v(xdut.vfb)
+ v(xdut.g1w) v(xdut.g1s) v(xdut.g1l) v(xdut.g3s) v(xdut.g3l)

* Final supply levels from the board sources
let vin_final = @vsup[dc]
let vdd_final = @vdds[dc]

* CLK is held low: a host starts its clock once its supplies are good, and
* the start of switching is the wake-up bench's.
alter @vclk[pulse] = [ 0 0 0 100p 100p 1 2 ]

* At ss_cold both integration rules stop with "timestep too small" where
* the VDD-good detector flips, and where the synchroniser flops resolve with
* PD low and VDD near 0.7 V. Gear with a tighter reltol and a 1 ns step
* runs through.
option method=gear reltol=1e-4

* Each sequence: first supply 0.1 to 1.1 us, second 1.3 to 2.3 us, then
* 0.3 us with both supplies up. The current is taken from 20 ns after the
* second ramp, once the bond wire has stopped ringing.
let t_end = 2.6e-6
let t_ramped = 2.32e-6

* A switch counts as on 0.4 V past its source, below the constant-current
* threshold of the hv devices at every corner (0.44 V at ff, 125 C).
let on = 0.4

set overlap_worst = -1
set current_worst = -1
set vout_worst = -1
set complete = 1

foreach vin_first 1 0
  foreach pd_high 1 0

    if $vin_first eq 1
      set order = vin_first
      alter @vsup[dc] = 0
      alter @vsup[pwl] = [ 0 0 0.1u 0 1.1u $&vin_final 2.6u $&vin_final ]
      alter @vdds[dc] = 0
      alter @vdds[pwl] = [ 0 0 1.3u 0 2.3u $&vdd_final 2.6u $&vdd_final ]
    else
      set order = vdd_first
      alter @vdds[dc] = 0
      alter @vdds[pwl] = [ 0 0 0.1u 0 1.1u $&vdd_final 2.6u $&vdd_final ]
      alter @vsup[dc] = 0
      alter @vsup[pwl] = [ 0 0 1.3u 0 2.3u $&vin_final 2.6u $&vin_final ]
    end
    if $pd_high eq 1
      set pd = pd_high
      alter @vpd[dc] = $&vdd_final
    else
      set pd = pd_low
      alter @vpd[dc] = 0
    end

    tran 1n 2.6u

    * A run that stops early leaves its figures unprinted.
    let t_last = time[length(time) - 1]
    if t_last < t_end * 0.999
      echo "powerseq: $order $pd stopped at $&t_last s"
      set complete = 0
    end

    * Figures start negative, so that one whose measure fails is caught.
    let overlap = -1
    let i_after = -1
    let vout_peak = -1

    * S1 and S3 gates on together
    let s1_on = ((v(vin_p) - v(xdut.g1w)) gt on) + ((v(vin_p) - v(xdut.g1s)) gt on)
    + + ((v(vin_p) - v(xdut.g1l)) gt on)
    let s3_on = ((v(xdut.g3s) - v(vout)) gt on) + ((v(xdut.g3l) - v(vout)) gt on)
    let both_on = (s1_on gt 0) * (s3_on gt 0)
    meas tran overlap integ both_on from=0 to=$&t_end
    let overlap_ns = 1e9 * overlap

    * supply current once both ramps have ended
    let i_supply = i(vmin) + i(vmdd)
    meas tran i_after max i_supply from=$&t_ramped to=$&t_end
    let i_after_ua = 1e6 * i_after

    meas tran vout_peak max v(vout) from=0 to=$&t_end
    meas tran vfb_peak max v(xdut.vfb) from=0 to=$&t_end

    echo "overlap_ns_{$order}_{$pd} = $&overlap_ns"
    echo "i_after_ua_{$order}_{$pd} = $&i_after_ua"
    echo "vout_max_{$order}_{$pd} = $&vout_peak"
    echo "vfb_max_{$order}_{$pd} = $&vfb_peak"

    if overlap_ns lt 0 | i_after_ua lt 0 | vout_peak lt 0
      echo "powerseq: $order $pd gave no figure"
      set complete = 0
    end

    if overlap_ns > $overlap_worst
      set overlap_worst = "$&overlap_ns"
    end
    if i_after_ua > $current_worst
      set current_worst = "$&i_after_ua"
    end
    if vout_peak > $vout_worst
      set vout_worst = "$&vout_peak"
    end
  end
end

* worst of the four sequences
if $complete eq 1
  echo "s1s3_overlap_ns = $overlap_worst"
  echo "i_after_ua = $current_worst"
  echo "vout_max_v = $vout_worst"
end
.endc

.end
