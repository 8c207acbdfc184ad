.subckt retime_latch d clk q qb vdd vss

* clock inverter
Xclockp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ strong, so clkb trails clk little and the pass gates' kicks cancel
Xclockn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the pfet

* data inverters
* the far lines reach their cells with a slow edge, so two small inverters square the line up, and db and dd
* are driven from full-swing inputs however far the line has settled at the opening. db and dd come from
* equal inverters with equal loads, so neither pass gate sees the line's own resistance at the opening.
* the gate loads keep these edges slow enough not to kick their neighbours far beyond the rails.
Xsquarep line_n d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a small load on the line
Xsquaren line_n d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet
Xbufferp line_p line_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches squarep
Xbuffern line_p line_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches squaren
Xloadpp vdd line_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load, matches bufferp on line_n
Xloadpn vss line_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate load, matches buffern on line_n
Xdatap db line_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds db while the pass gate takes its charge at the opening
Xdatan db line_p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches datap
Xtruep dd line_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches datap
Xtruen dd line_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches datan
Xloadbp vdd db vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gate load
Xloadbn vss db vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ gate load
Xloaddp vdd dd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches loadbp
Xloaddn vss dd vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ matches loadbn

* pass-gate latch
* every node is driven in both phases, and a line change while the latch is closed meets only an open input
* gate. each half holds through the other half's output. clk and clkb carry equal widths, so their kicks
* cancel but for the clock inverter's delay.
Xsamplep_t sample_t clk dd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input gate, on while clk is low, wide for a steep sample edge that mismatch moves little
Xsamplen_t sample_t clkb dd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input gate
Xholdp_t sample_t clkb q vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ hold gate, on while clk is high, its load keeps the clock kick at the close within the thin-oxide rule
Xholdn_t sample_t clk q vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ hold gate
Xoutp_t qb sample_t vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ drives the driver input, its gate load holds the pass-gate node against the clock kicks
Xoutn_t qb sample_t vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives the driver input, its gate load holds the pass-gate node against the clock kicks
Xsamplep_c sample_c clk db vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches samplep_t
Xsamplen_c sample_c clkb db vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches samplen_t
Xholdp_c sample_c clkb qb vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches holdp_t
Xholdn_c sample_c clk qb vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches holdn_t
Xoutp_c q sample_c vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches outp_t
Xoutn_c q sample_c vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches outn_t

.ends retime_latch
