* Sequencer cell leakage and clock gate current in power-down

* ==============================================================================
* cell_leakage.sp    Per-cell VLOGIC current of the sequencer's kit cells
* ==============================================================================

.include sg13g2_stdcell.spice

.param vlogic=1.2

* logic supply, one 0 V ammeter a cell
vvlogic vlogic_src 0 dc {vlogic} pwl(0 0 100n {vlogic})
rvlogic vlogic_src vlogic 10
vflop vlogic vdd_flop 0
vflopq vlogic vdd_flopq 0
vnand vlogic vdd_nand 0
vinv  vlogic vdd_inv  0
vbuf  vlogic vdd_buf  0
vcg   vlogic vdd_cg   0
vcgidle vlogic vdd_cgidle 0
vand  vlogic vdd_and  0

* 10 MHz clock, 1 ns edges through 100 Ohm
vclk clk_src 0 pulse(0 {vlogic} 250n 1n 1n 49n 100n)
rclk clk_src clk 100
cclk clk 0 10f

* reset pulse clears the flops, then stays released
vrst rst_src 0 pwl(0 0 300n 0 302n {vlogic})
rrst rst_src rst_n 100

* cleared state: data, gate inputs and enable low
vlow low_src 0 0
rlow low_src low 100

xflop q q_n low low rst_n vdd_flop 0 sg13g2_dfrbp_1
xflopq qq low low rst_n vdd_flopq 0 sg13g2_dfrbpq_1
xnand nand_y low low vdd_nand 0 sg13g2_nand2_1
xinv  inv_y  low vdd_inv 0 sg13g2_inv_1
xbuf  buf_x  low vdd_buf 0 sg13g2_buf_1
xcg   gclk clk low vdd_cg 0 sg13g2_lgcp_1
xcgidle gclk_idle low low vdd_cgidle 0 sg13g2_lgcp_1

* AND clock gate as the sequencer has it, clk on B and the enable on A low
xand  gclk_and low clk vdd_and 0 sg13g2_and2_1

* wire loads
cq     q      0 2f
cqq    qq     0 2f
cnand  nand_y 0 2f
cinv   inv_y  0 2f
cbuf   buf_x  0 2f
cgclk  gclk   0 5f
cgidle gclk_idle 0 5f
cgand  gclk_and  0 5f

.control
save i(vflop) i(vflopq) i(vnand) i(vinv) i(vbuf) i(vcg) i(vcgidle) i(vand) v(gclk) v(gclk_and)
tran 1n 6u 0 1n
meas tran flop_avg avg i(vflop) from=1u to=6u
meas tran flopq_avg avg i(vflopq) from=1u to=6u
meas tran nand_avg avg i(vnand) from=1u to=6u
meas tran inv_avg  avg i(vinv)  from=1u to=6u
meas tran buf_avg  avg i(vbuf)  from=1u to=6u
meas tran cg_avg   avg i(vcg)   from=1u to=6u
meas tran cgidle_avg avg i(vcgidle) from=1u to=6u
meas tran and_avg  avg i(vand)  from=1u to=6u
meas tran gclk_max max v(gclk)  from=1u to=6u
meas tran gclk_and_max max v(gclk_and) from=1u to=6u
let flop_na = flop_avg * 1e9
let flopq_na = flopq_avg * 1e9
let nand_na = nand_avg * 1e9
let inv_na  = inv_avg * 1e9
let buf_na  = buf_avg * 1e9
let clock_gate_na = cg_avg * 1e9
let clock_gate_idle_na = cgidle_avg * 1e9
let clock_and_na = and_avg * 1e9
let gclk_max_v = gclk_max
let gclk_and_max_v = gclk_and_max
print flop_na flopq_na nand_na inv_na buf_na clock_gate_na clock_gate_idle_na clock_and_na gclk_max_v gclk_and_max_v
.endc

.end
