* hake-rail enabled no-load current
* ---------------------------------------------------------------------------
* noload.sp    enabled no-load current over whole refresh cycles
* ---------------------------------------------------------------------------

.param vin   = 3.3
.param vdd   = 1.2

.include $ROOT/benches/board.inc

vpd    pds     0       pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd    pds     pd_p    1k

xdut   vin_p vdd_p 0 vout clk_p pd_p vref_p hake_rail

* VOUT starts below the threshold, so the wake-up window brings it to its
* operating point and the refreshes after the window are the idle ones.
* Refreshes lie 1.2 to 10 us apart at tt, hence the length of the run.
.ic v(vout)=1.19 v(xdut.top)={vin/2} v(xdut.bot)=0

.control
set num_threads=1
save v(vout) v(vin_p) i(vmin) i(vmdd) v(xdut.gs1) v(xdut.g4s)

* The run pauses every microsecond from 6 us on and ends once two refresh
* starts, one whole cycle, lie behind it, at the latest at 24 us, because
* each microsecond of the full circuit costs 4 to 9 CPU-minutes.
let t_end = 24e-6
let t_check = 6e-6
let found = 0
stop when time > $&t_check
tran 1n $&t_end

* A refresh starts with a conducting phase (segment 1 or the small S4 part)
* after at least 1 us (20 periods) with none. Counting begins after the
* 40-period wake-up window.
let t_count = 2.1e-6
let quiet = 1e-6
let needed = 2
let starts = vector(needed) * 0
let searching = 1
while searching gt 0
  let gate_half = mean(v(vin_p)) / 2
  let conducting = ((v(xdut.gs1) gt gate_half) + (v(xdut.g4s) gt gate_half)) gt 0
  let last = length(conducting) - 1
  let phases = floor(mean(conducting[1,last] gt conducting[0,last-1]) * last + 0.5)
  let found = 0
  let t_fall = -1
  let k = 1
  while k le phases
    meas tran t_rise when conducting=0.5 rise=$&k
    if t_rise gt t_count
      if t_fall lt 0 | t_rise - t_fall ge quiet
        if found lt needed
          let starts[found] = t_rise
          let found = found + 1
        end
      end
    end
    meas tran t_fall when conducting=0.5 fall=$&k
    let k = k + 1
  end
  let t_reached = time[length(time) - 1]
  let searching = 0
  if found lt needed
    if t_reached lt t_end - 1e-9
      let searching = 1
      let t_check = t_check + 1e-6
      delete all
      stop when time > $&t_check
      resume
    end
  end
end
print found

* VIN and VDD current over one whole refresh cycle
if found eq needed
  let t_first = starts[0]
  let t_next = starts[1]
  meas tran q_vin  integ i(vmin) from=$&t_first to=$&t_next
  meas tran q_vdd  integ i(vmdd) from=$&t_first to=$&t_next
  meas tran vout_nl avg v(vout) from=$&t_first to=$&t_next
  let cycle_us = 1e6 * (t_next - t_first)
  let i_vin_ua = 1e6 * q_vin / (t_next - t_first)
  let i_vdd_ua = 1e6 * q_vdd / (t_next - t_first)
  let i_total_ua = i_vin_ua + i_vdd_ua
  print cycle_us i_vin_ua i_vdd_ua i_total_ua
else
  echo "noload: $&found refresh starts after the wake-up window, $&needed needed"
end
.endc
.end
