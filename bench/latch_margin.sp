* latch_margin: margin to a flip of every latch while it is closed and its line changes twice

.param vdd=1.8 vddio=3.3 iref=50u

.include spice/dac_cell.sp
.include spice/dac_core.sp
.include bench/supplies.sp
.include bench/trim16.sp

* clock, open until 0.2 ns, then closed for the rest of the run
vclk clk_source 0 pwl(0 0 0.2n 0 0.3n {vdd})
rclk clk_source clk 50

* lines from the decoder's output cells, every other one rising, then back, both while the latches are closed
vup up_source 0 pwl(0 0 1.2n 0 1.28n {vdd} 2.2n {vdd} 2.28n 0)
vdown down_source 0 pwl(0 {vdd} 1.2n {vdd} 1.28n 0 2.2n 0 2.28n {vdd})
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
  save v(xdut.clk_{$cell}) v(xdut.xcell_{$cell}.q) v(xdut.xcell_{$cell}.qb)
  save v(xdut.xcell_{$cell}.xlatch.sample_t) v(xdut.xcell_{$cell}.xlatch.sample_c)
end
tran 1p 3.2n 0 5p

* The latch flips when the held level of either of its two node pairs crosses that of its partner, so
* the margin of a latch is the smallest difference between the held-high and the held-low node of each
* pair, from 0.1 ns after its clock has risen to the end of the run, which takes both line changes. The
* figure is the smallest margin of the nineteen latches, in mV.
let half = v(vdd)[0] / 2
let margin = 1e3
foreach cell t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0
  meas tran close when v(xdut.clk_{$cell})=half rise=1
  let start = close + 0.1n
  let output_pair = v(xdut.xcell_{$cell}.q) - v(xdut.xcell_{$cell}.qb)
  let inner_pair = v(xdut.xcell_{$cell}.xlatch.sample_t) - v(xdut.xcell_{$cell}.xlatch.sample_c)
  meas tran output_held find output_pair at=$&start
  if output_held lt 0
    let output_pair = -output_pair
    let inner_pair = -inner_pair
  end
  meas tran output_least min output_pair from=$&start to=3.2n
  meas tran inner_least min inner_pair from=$&start to=3.2n
  if output_least lt margin
    let margin = output_least
  end
  if inner_least lt margin
    let margin = inner_least
  end
end
let latch_margin_mv = margin * 1e3
echo latch_margin_mv = $&latch_margin_mv
.endc
