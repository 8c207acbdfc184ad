* latch_hold: smallest line change after the latch clock rise that leaves every latch and switch gate undisturbed

.param vdd=1.8 vddio=3.3 iref=50u
.param tline=1.0n

.include spice/dac_cell.sp
.include spice/dac_core.sp
.include bench/supplies.sp
.include bench/trim16.sp

* clock, one rise at 0.2 ns
vclk clk_source 0 pulse(0 {vdd} 0.2n 100p 100p 1.9n 4n)
rclk clk_source clk 50

* lines from the decoder's output cells, every other one rising
vup up_source 0 pwl(0 0 {tline} 0 {tline+80p} {vdd})
vdown down_source 0 pwl(0 {vdd} {tline} {vdd} {tline+80p} 0)
xbuf_t1 up_source 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_6
xbuf_t2 down_source 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_6
xbuf_t3 up_source 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_6
xbuf_t4 down_source 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_6
xbuf_t5 up_source 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_6
xbuf_t6 down_source 0 0 vdd vdd t6 sky130_fd_sc_hd__buf_6
xbuf_t7 up_source 0 0 vdd vdd t7 sky130_fd_sc_hd__buf_6
xbuf_t8 down_source 0 0 vdd vdd t8 sky130_fd_sc_hd__buf_6
xbuf_t9 up_source 0 0 vdd vdd t9 sky130_fd_sc_hd__buf_6
xbuf_t10 down_source 0 0 vdd vdd t10 sky130_fd_sc_hd__buf_6
xbuf_t11 up_source 0 0 vdd vdd t11 sky130_fd_sc_hd__buf_6
xbuf_t12 down_source 0 0 vdd vdd t12 sky130_fd_sc_hd__buf_6
xbuf_t13 up_source 0 0 vdd vdd t13 sky130_fd_sc_hd__buf_6
xbuf_t14 down_source 0 0 vdd vdd t14 sky130_fd_sc_hd__buf_6
xbuf_t15 up_source 0 0 vdd vdd t15 sky130_fd_sc_hd__buf_6
xbuf_b3 down_source 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_6
xbuf_b2 up_source 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_6
xbuf_b1 down_source 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_6
xbuf_b0 up_source 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_6

* the macro
xdut t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 clk iref trim4 trim3 trim2 trim1 trim0
+ outp outn vdd vddio 0 dac_core

* terminations and pad load
rtermp vddio outp 50
rtermn vddio outn 50
cloadp outp 0 2p
cloadn outn 0 2p

.options reltol=1e-4 method=gear klu
.control
set num_threads=1
save v(vdd)
foreach cell t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0
  save v(xdut.clk_{$cell}) v(xdut.d_{$cell}) v(xdut.xcell_{$cell}.q) v(xdut.xcell_{$cell}.qb)
  save v(xdut.xcell_{$cell}.gp) v(xdut.xcell_{$cell}.gn)
end

* A run passes when every switch gate stays within 10 mV of its level at its latch's close and every
* latch ends the closed phase holding its state by at least 90 % of vdd. The offset of a run is the
* smallest time from a latch's close to the line change at that latch's input, over all nineteen, since
* the lines reach their latches at different times. The first run, with the lines well after the close
* (tline = 1.0 ns), must pass and gives the lines' delay from their source. Five halvings of -128 to 128 ps follow.
* Figures that outlive a run are kept as variables, because each run starts a new plot.
set lower = -128e-12
set upper = 128e-12
set shift = 0
set found = 0
set hold = 0
foreach run 0 1 2 3 4 5
  if $run gt 0
    let delta = ($lower + $upper) / 2
    set target = "$&delta"
    let start = delta + $shift
    let stop = start + 80p
    let level = v(vdd)[0]
    alter @vup[pwl] = [ 0 0 $&start 0 $&stop $&level ]
    alter @vdown[pwl] = [ 0 $&level $&start $&level $&stop 0 ]
  end
  tran 1p 2.2n 0 5p

  let half = v(vdd)[0] / 2
  let worst_gate = 0
  let held = 1
  let offset = 1
  foreach cell t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0
    meas tran close when v(xdut.clk_{$cell})=half rise=1
    meas tran change when v(xdut.d_{$cell})=half cross=1
    if change - close lt offset
      let offset = change - close
    end
    let finish = close + 0.8n
    meas tran gp_close find v(xdut.xcell_{$cell}.gp) at=$&close
    meas tran gn_close find v(xdut.xcell_{$cell}.gn) at=$&close
    let gp_move = abs(v(xdut.xcell_{$cell}.gp) - gp_close)
    let gn_move = abs(v(xdut.xcell_{$cell}.gn) - gn_close)
    meas tran gp_worst max gp_move from=$&close to=$&finish
    meas tran gn_worst max gn_move from=$&close to=$&finish
    if gp_worst gt worst_gate
      let worst_gate = gp_worst
    end
    if gn_worst gt worst_gate
      let worst_gate = gn_worst
    end
    let state = v(xdut.xcell_{$cell}.q) - v(xdut.xcell_{$cell}.qb)
    meas tran state_close find state at=$&close
    meas tran state_end find state at=$&finish
    if state_close * state_end lt 0.81 * v(vdd)[0] * v(vdd)[0]
      let held = 0
    end
  end
  let passed = held and (worst_gate lt 10m)
  echo latch_hold: run $run, line change $&offset s after the close, gates moved $&worst_gate V, held $&held

  if $run eq 0
    if passed eq 0
      echo latch_hold: error: the line change well after the close disturbs the latches
      break
    end
    let source_start = 1.0n - offset
    set shift = "$&source_start"
  else
    if passed
      set upper = $target
      set hold = "$&offset"
      set found = 1
    else
      set lower = $target
    end
  end
end

if $found eq 1
  let hold_ps = $hold * 1e12
  echo latch_hold_ps = $&hold_ps
else
  echo latch_hold: error: no line change inside the search passed
end
.endc
