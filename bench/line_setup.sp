* line_setup: switch-gate crossing against the line arrival before the latch opening

.param vdd=1.8 vddio=3.3 iref=50u

.include spice/dac_cell.sp
.include spice/dac_core.sp
.include bench/supplies.sp
.include bench/trim16.sp

* clock, one period from 0.2 ns, high 45 % of the period at the low supply, 55 % at the high supply
.param clock_high={vdd < 1.7 ? 1.8n : vdd > 1.9 ? 2.2n : 2.0n}
vclk clk_source 0 pulse(0 {vdd} 0.2n 100p 100p {clock_high - 100p} 4n)
rclk clk_source clk 50

* lines from the decoder's output cells, every other one rising
vup up_source 0 pwl(0 0 0.9n 0 0.98n {vdd})
vdown down_source 0 pwl(0 {vdd} 0.9n {vdd} 0.98n 0)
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
save v(vdd) v(xdut.clk_t10) v(xdut.d_t11) v(xdut.d_t2)
foreach cell t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0
  save v(xdut.xcell_{$cell}.gp) v(xdut.xcell_{$cell}.gn)
end

* The first run changes the lines just after the latch close and is the reference. Each later run
* moves the sources so that the two farthest lines, t11 rising and t2 falling, reach 50 % at their
* latch inputs the given time before the opening of the middle latch (the latch clocks lie within
* 1 ps of each other), and prints the largest move of a switch-gate crossing against the reference,
* cells with a rising line and with a falling line apart. line_setup_ps is the earliest arrival at
* which the crossings, and those of every earlier arrival, moved less than 1 ps, and line_shift_ps
* is the move at 350 ps, the line margin of flow/constraint.sdc. Each run starts a plot of its own,
* so the setup need is kept in a variable, not a vector.
set first = 1
set settled = 1
foreach arrival 0 1000e-12 500e-12 400e-12 375e-12 350e-12 325e-12 300e-12 275e-12 250e-12
  if $first eq 0
    let up_start = $opening - $arrival - $up_delay
    let down_start = $opening - $arrival - $down_delay
    let level = v(vdd)[0]
    let up_stop = up_start + 80p
    let down_stop = down_start + 80p
    alter @vup[pwl] = [ 0 0 $&up_start 0 $&up_stop $&level ]
    alter @vdown[pwl] = [ 0 $&level $&down_start $&level $&down_stop 0 ]
  end
  tran 1p 3.6n 0 5p

  let half = v(vdd)[0] / 2
  meas tran close when v(xdut.clk_t10)=half rise=1
  meas tran open when v(xdut.clk_t10)=half fall=1
  meas tran up_line when v(xdut.d_t11)=half rise=1
  meas tran down_line when v(xdut.d_t2)=half fall=1
  foreach cell t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0
    let gate_{$cell} = v(xdut.xcell_{$cell}.gp) - v(xdut.xcell_{$cell}.gn)
    meas tran x_{$cell} when gate_{$cell}=0 cross=1 from=$&open
  end

  if $first eq 1
    set first = 0
    set reference = $curplot
    let up_source_delay = up_line - 0.9n
    let down_source_delay = down_line - 0.9n
    set up_delay = "$&up_source_delay"
    set down_delay = "$&down_source_delay"
    set opening = "$&open"
    let after_close = min(up_line, down_line) - close
    echo line_setup: reference, lines $&after_close s after the latch close
  else
    let up_shift = 0
    let down_shift = 0
    set side = 1
    foreach cell t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0
      let shift = abs(x_{$cell} - {$reference}.x_{$cell}) * 1e12
      if $side eq 1
        if shift gt up_shift
          let up_shift = shift
        end
        set side = 0
      else
        if shift gt down_shift
          let down_shift = shift
        end
        set side = 1
      end
    end
    let up_arrival = (open - up_line) * 1e12
    let down_arrival = (open - down_line) * 1e12
    echo line_setup: lines $&up_arrival / $&down_arrival ps before the opening, crossings moved $&up_shift / $&down_shift ps (rising / falling line)
    let shift = up_shift
    if down_shift gt shift
      let shift = down_shift
    end
    if $settled eq 1
      if shift lt 1
        let need = $arrival * 1e12
        set line_setup = "$&need"
      else
        set settled = 0
      end
    end
    if $arrival eq 350e-12
      echo line_shift_ps = $&shift
    end
  end
end
if $settled eq 1
  echo line_setup: the crossings moved less than 1 ps at every arrival tested
end
echo line_setup_ps = $line_setup
.endc
