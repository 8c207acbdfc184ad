* array_tail: time constant of every cell's tail, the switch common node, at 100 mhz

* each tail is driven by the on switch's source: a copy of the switch of its weight at the cell current, gate
* at the typical vhi and drain at the typical switch drain level
vswdrain swdrainsource 0 1.1
rswdrain swdrainsource swdrain 50
vswgate swgatesource 0 1.47
rswgate swgatesource swgate 1k
iswitch16 swsource16 0 250.98u
iswitch8 swsource8 0 125.49u
iswitch4 swsource4 0 62.75u
iswitch2 swsource2 0 31.37u
iswitch1 swsource1 0 15.69u
xswitch16 swdrain swgate swsource16 0 sky130_fd_pr__nfet_01v8 w=23 l=0.15 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ the 16 lsb switch of switch_cell
xswitch8 swdrain swgate swsource8 0 sky130_fd_pr__nfet_01v8 w=11.6 l=0.15 nf=1 ad=3.364 as=3.364 pd=23.78 ps=23.78 $ the 8 lsb switch
xswitch4 swdrain swgate swsource4 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the 4 lsb switch
xswitch2 swdrain swgate swsource2 0 sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ the 2 lsb switch
xswitch1 swdrain swgate swsource1 0 sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ the 1 lsb switch

* quarter-unit master diode and a cascode bias through 10 kohm
imaster 0 vbn 62.75u
xmaster vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ a quarter unit at a quarter-unit current
vcasnsource casnsource 0 1.05
rcasn casnsource vcasn 10k
ccasn vcasn 0 2p

xdut vbn vcasn 0 i_t1 i_t2 i_t3 i_t4 i_t5 i_t6 i_t7 i_t8 i_t9 i_t10 i_t11 i_t12 i_t13 i_t14 i_t15
+ i_b3 i_b2 i_b1 i_b0 cs_array

* every tail held near the switch common node through 50 ohm
vt1 s1 0 0.6 ac 0
vt2 s2 0 0.6 ac 0
vt3 s3 0 0.6 ac 0
vt4 s4 0 0.6 ac 0
vt5 s5 0 0.6 ac 0
vt6 s6 0 0.6 ac 0
vt7 s7 0 0.6 ac 0
vt8 s8 0 0.6 ac 0
vt9 s9 0 0.6 ac 0
vt10 s10 0 0.6 ac 0
vt11 s11 0 0.6 ac 0
vt12 s12 0 0.6 ac 0
vt13 s13 0 0.6 ac 0
vt14 s14 0 0.6 ac 0
vt15 s15 0 0.6 ac 0
rt1 s1 i_t1 50
rt2 s2 i_t2 50
rt3 s3 i_t3 50
rt4 s4 i_t4 50
rt5 s5 i_t5 50
rt6 s6 i_t6 50
rt7 s7 i_t7 50
rt8 s8 i_t8 50
rt9 s9 i_t9 50
rt10 s10 i_t10 50
rt11 s11 i_t11 50
rt12 s12 i_t12 50
rt13 s13 i_t13 50
rt14 s14 i_t14 50
rt15 s15 i_t15 50
vb3 sb3 0 0.6 ac 0
vb2 sb2 0 0.6 ac 0
vb1 sb1 0 0.6 ac 0
vb0 sb0 0 0.6 ac 0
rb3 sb3 i_b3 50
rb2 sb2 i_b2 50
rb1 sb1 i_b1 50
rb0 sb0 i_b0 50

.control
set num_threads=1
op
let tail_ua = -1e6*i(vt1)
print tail_ua
foreach weight 16 8 4 2 1
  let switch{$weight}_ms = 1e3*(@m.xswitch{$weight}.msky130_fd_pr__nfet_01v8[gm] + @m.xswitch{$weight}.msky130_fd_pr__nfet_01v8[gmbs] + @m.xswitch{$weight}.msky130_fd_pr__nfet_01v8[gds])
  print switch{$weight}_ms
end
set switch16 = $&switch16_ms
set switch8 = $&switch8_ms
set switch4 = $&switch4_ms
set switch2 = $&switch2_ms
set switch1 = $&switch1_ms
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vt$k acmag = 1
  ac lin 1 100meg 100meg
  let admittance = -i(vt$k)/v(i_t$k)
  let c_tail_ff = 1e15*imag(admittance)/(2*pi*100e6)
  let tail_tau_ps = c_tail_ff/$switch16
  print c_tail_ff tail_tau_ps
  alter vt$k acmag = 0
end
* the binary cells, each over the switch of its own weight
alter vb3 acmag = 1
ac lin 1 100meg 100meg
let admittance = -i(vb3)/v(i_b3)
let c_tail_ff = 1e15*imag(admittance)/(2*pi*100e6)
let tail_tau_ps = c_tail_ff/$switch8
print c_tail_ff tail_tau_ps
alter vb3 acmag = 0

alter vb2 acmag = 1
ac lin 1 100meg 100meg
let admittance = -i(vb2)/v(i_b2)
let c_tail_ff = 1e15*imag(admittance)/(2*pi*100e6)
let tail_tau_ps = c_tail_ff/$switch4
print c_tail_ff tail_tau_ps
alter vb2 acmag = 0

alter vb1 acmag = 1
ac lin 1 100meg 100meg
let admittance = -i(vb1)/v(i_b1)
let c_tail_ff = 1e15*imag(admittance)/(2*pi*100e6)
let tail_tau_ps = c_tail_ff/$switch2
print c_tail_ff tail_tau_ps
alter vb1 acmag = 0

alter vb0 acmag = 1
ac lin 1 100meg 100meg
let admittance = -i(vb0)/v(i_b0)
let c_tail_ff = 1e15*imag(admittance)/(2*pi*100e6)
let tail_tau_ps = c_tail_ff/$switch1
print c_tail_ff tail_tau_ps
alter vb0 acmag = 0
.endc
