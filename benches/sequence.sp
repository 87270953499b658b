sequence: whole switch with the synthesised sequencer, mode steps and switching tones

.include spice/tr_switch.spice

* Mode steps every 64 ns from the release of reset at 20 ns:
* isolate, transmit, receive, transmit, loopback, transmit, isolate.
* reference=1 or 2 replaces the run by a short one that starts from the
* operating point of receive (1) or transmit (2), with the clock stopped and
* the enables of that mode held.
.param reference=0
.csparam reference={reference}
.param tone_amp=0.2
.param edge=100p
.param tmax=5p
.csparam tmax={tmax}
.param gated={reference==0 ? 1 : 0}
.param amp_tx={reference==1 ? 0 : tone_amp}
.param amp_ant={reference==2 ? 0 : tone_amp}
.param ref_mode_1={reference==1 ? vdd_logic : 0}
.param ref_mode_0={reference==2 ? vdd_logic : 0}

* SUPPLIES
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd_logic}
* The return inductance is damped by 100 ohm, or the transient stalls on vss.
lgnd vss 0 50p
rgnd vss 0 100

* CLOCK AND RESET
vclk clk_src 0 pulse(0 {reference==0 ? vdd_logic : 0} 2.5n {edge} {edge} {2.5n-edge} 5n)
rclk clk_src clk_in 50
xclk clk clk_in vdd_logic 0 sg13g2_buf_4
vrst rst_src 0 pwl(0 {reference==0 ? 0 : vdd_logic} 20n {reference==0 ? 0 : vdd_logic}
+ {20n+edge} {vdd_logic})
rrst rst_src rst_in 50
xrst rst_n rst_in vdd_logic 0 sg13g2_buf_2

* MODE PINS
* mode codes: 00 isolate, 01 transmit, 10 receive, 11 loopback
vm1 m1_src 0 pwl(0 {ref_mode_1}
+ 148n {ref_mode_1} {148n+edge} {reference==0 ? vdd_logic : ref_mode_1}
+ 212n {reference==0 ? vdd_logic : ref_mode_1} {212n+edge} {ref_mode_1}
+ 276n {ref_mode_1} {276n+edge} {reference==0 ? vdd_logic : ref_mode_1}
+ 340n {reference==0 ? vdd_logic : ref_mode_1} {340n+edge} {ref_mode_1})
vm0 m0_src 0 pwl(0 {ref_mode_0}
+ 84n {ref_mode_0} {84n+edge} {reference==0 ? vdd_logic : ref_mode_0}
+ 148n {reference==0 ? vdd_logic : ref_mode_0} {148n+edge} {ref_mode_0}
+ 212n {ref_mode_0} {212n+edge} {reference==0 ? vdd_logic : ref_mode_0}
+ 404n {reference==0 ? vdd_logic : ref_mode_0} {404n+edge} {ref_mode_0})
rm1 m1_src m1_in 50
rm0 m0_src m0_in 50
xm1 mode_1 m1_in vdd_logic 0 sg13g2_buf_2
xm0 mode_0 m0_in vdd_logic 0 sg13g2_buf_2

* SEQUENCER
* The gate-level sequencer runs in Icarus through d_cosim, because on the
* kit's transistor cells one corner took far over ten minutes. Its outputs
* reach the switch through kit buffers. The bridges have one threshold, so no
* input edge passes through an unknown state.
vreference reference 0 {reference==0 ? 0 : vdd_logic}
aintake [clk rst_n mode_1 mode_0 reference] [d_clk d_rst_n d_mode_1 d_mode_0 d_reference] logic_in
.model logic_in adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1p fall_delay=1p
aseq [d_clk d_rst_n d_mode_1 d_mode_0 d_reference]
+ [d_tx_series d_rx_series d_tx_shunt d_rx_shunt d_ant_shunt d_loop_tx d_loop_rx d_busy] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer_cosim.vvp"]
aout [d_tx_series d_rx_series d_tx_shunt d_rx_shunt d_ant_shunt d_loop_tx d_loop_rx d_busy]
+ [q_tx_series q_rx_series q_tx_shunt q_rx_shunt q_ant_shunt q_loop_tx q_loop_rx busy] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd_logic} t_rise=50p t_fall=50p
xq_tx_series en_tx_series q_tx_series vdd_logic vss sg13g2_buf_2
xq_rx_series en_rx_series q_rx_series vdd_logic vss sg13g2_buf_2
xq_tx_shunt en_tx_shunt q_tx_shunt vdd_logic vss sg13g2_buf_2
xq_rx_shunt en_rx_shunt q_rx_shunt vdd_logic vss sg13g2_buf_2
xq_ant_shunt en_ant_shunt q_ant_shunt vdd_logic vss sg13g2_buf_2
xq_loop_tx en_loop_tx q_loop_tx vdd_logic vss sg13g2_buf_2
xq_loop_rx en_loop_rx q_loop_rx vdd_logic vss sg13g2_buf_2

* SWITCH
xdut tx ant rx en_tx_series en_rx_series en_tx_shunt en_rx_shunt en_ant_shunt
+ en_loop_tx en_loop_rx vdd vdd_logic vss tr_switch

* TONES
* 10 GHz at TX and 9 GHz at ANT, each from 50 ohm, on only around the
* windows that are fitted. The envelopes ramp over 0.5 ns.
vgate_tx gate_tx 0 pwl(0 0
+ 70n 0 70.5n 1 76n 1 76.5n 0
+ 134n 0 134.5n 1 140n 1 140.5n 0
+ 200n 0 200.5n 1 206n 1 206.5n 0
+ 230n 0 230.5n 1 270n 1 270.5n 0
+ 326n 0 326.5n 1 332n 1 332.5n 0
+ 356n 0 356.5n 1 390n 1 390.5n 0
+ 454n 0 454.5n 1 460n 1 460.5n 0)
vgate_ant gate_ant 0 pwl(0 0
+ 70n 0 70.5n 1 76n 1 76.5n 0
+ 134n 0 134.5n 1 140n 1 140.5n 0
+ 166n 0 166.5n 1 206n 1 206.5n 0
+ 264n 0 264.5n 1 270n 1 270.5n 0
+ 326n 0 326.5n 1 332n 1 332.5n 0
+ 384n 0 384.5n 1 390n 1 390.5n 0
+ 454n 0 454.5n 1 460n 1 460.5n 0)
btx tx_src 0 v={amp_tx}*({gated}*v(gate_tx)+{1-gated})*sin(2*pi*10e9*time)
bant ant_src 0 v={amp_ant}*({gated}*v(gate_ant)+{1-gated})*sin(2*pi*9e9*time)
rtx tx_src tx 50
rant ant_src ant 50
rrx rx 0 50

.control
set num_threads=1

* ports, sources and enables for the fits
save v(tx_src) v(ant_src) v(ant) v(rx) v(en_tx_series) v(en_rx_series) v(en_tx_shunt)
+ v(en_rx_shunt) v(en_ant_shunt) v(en_loop_tx) v(en_loop_rx)
* gate, drain and source of every switch, and each shifter's output stage
save v(xdut.xcore.xswitch.g_tx_series) v(xdut.tx_node) v(xdut.ant_node) v(xdut.xcore.xswitch.g_rx_series)
+ v(xdut.rx_node) v(xdut.xcore.xswitch.g_tx_shunt) v(xdut.xcore.xswitch.return_tx) v(xdut.xcore.xswitch.g_rx_shunt)
+ v(xdut.xcore.xswitch.return_rx) v(xdut.xcore.xswitch.g_ant_shunt) v(xdut.xcore.xswitch.return_ant)
+ v(xdut.xcore.xloop.g_loop_tx) v(xdut.xcore.xloop.inner_tx) v(xdut.xcore.xloop.g_loop_rx)
+ v(xdut.xcore.xloop.inner_rx) v(xdut.xls_tx_series.stage_2) v(vdd) v(vss) v(xdut.gate_tx_series)
+ v(xdut.xls_rx_series.stage_2) v(xdut.gate_rx_series) v(xdut.xls_tx_shunt.stage_2)
+ v(xdut.gate_tx_shunt) v(xdut.xls_rx_shunt.stage_2) v(xdut.gate_rx_shunt) v(xdut.xls_ant_shunt.stage_2)
+ v(xdut.gate_ant_shunt) v(xdut.xls_loop_tx.stage_2) v(xdut.gate_loop_tx) v(xdut.xls_loop_rx.stage_2)
+ v(xdut.gate_loop_rx)

if reference eq 0
  tran 1p 461n 0 $&tmax
  wrdata sequence_main.txt v(tx_src) v(ant_src) v(ant) v(rx) v(en_tx_series) v(en_rx_series)
  + v(en_tx_shunt) v(en_rx_shunt) v(en_ant_shunt) v(en_loop_tx) v(en_loop_rx)

  * GATE OXIDE
  define worse(a, b) ((a ge b) * a + (a lt b) * b)
  define across(g, a, b) worse(vecmax(abs(g - a)), vecmax(abs(g - b)))
  let stress = 0
  let stress = worse(stress, across(v(xdut.xcore.xswitch.g_tx_series), v(xdut.tx_node), v(xdut.ant_node)))
  let stress = worse(stress, across(v(xdut.xcore.xswitch.g_rx_series), v(xdut.ant_node), v(xdut.rx_node)))
  let stress = worse(stress, across(v(xdut.xcore.xswitch.g_tx_shunt), v(xdut.tx_node), v(xdut.xcore.xswitch.return_tx)))
  let stress = worse(stress, across(v(xdut.xcore.xswitch.g_rx_shunt), v(xdut.rx_node), v(xdut.xcore.xswitch.return_rx)))
  let stress = worse(stress, across(v(xdut.xcore.xswitch.g_ant_shunt), v(xdut.ant_node), v(xdut.xcore.xswitch.return_ant)))
  let stress = worse(stress, across(v(xdut.xcore.xloop.g_loop_tx), v(xdut.tx_node), v(xdut.xcore.xloop.inner_tx)))
  let stress = worse(stress, across(v(xdut.xcore.xloop.g_loop_rx), v(xdut.rx_node), v(xdut.xcore.xloop.inner_rx)))
  let stress = worse(stress, across(v(xdut.xls_tx_series.stage_2), v(vdd), v(vss)))
  let stress = worse(stress, across(v(xdut.xls_tx_series.stage_2), v(xdut.gate_tx_series), v(vss)))
  let stress = worse(stress, across(v(xdut.xls_rx_series.stage_2), v(vdd), v(vss)))
  let stress = worse(stress, across(v(xdut.xls_rx_series.stage_2), v(xdut.gate_rx_series), v(vss)))
  let stress = worse(stress, across(v(xdut.xls_tx_shunt.stage_2), v(vdd), v(vss)))
  let stress = worse(stress, across(v(xdut.xls_tx_shunt.stage_2), v(xdut.gate_tx_shunt), v(vss)))
  let stress = worse(stress, across(v(xdut.xls_rx_shunt.stage_2), v(vdd), v(vss)))
  let stress = worse(stress, across(v(xdut.xls_rx_shunt.stage_2), v(xdut.gate_rx_shunt), v(vss)))
  let stress = worse(stress, across(v(xdut.xls_ant_shunt.stage_2), v(vdd), v(vss)))
  let stress = worse(stress, across(v(xdut.xls_ant_shunt.stage_2), v(xdut.gate_ant_shunt), v(vss)))
  let stress = worse(stress, across(v(xdut.xls_loop_tx.stage_2), v(vdd), v(vss)))
  let stress = worse(stress, across(v(xdut.xls_loop_tx.stage_2), v(xdut.gate_loop_tx), v(vss)))
  let stress = worse(stress, across(v(xdut.xls_loop_rx.stage_2), v(vdd), v(vss)))
  let stress = worse(stress, across(v(xdut.xls_loop_rx.stage_2), v(xdut.gate_loop_rx), v(vss)))
  echo "gate_stress_v = $&stress"

  * REFERENCE RUNS
  * The cosimulation library runs once in a process, so each reference run is
  * this deck again in a child ngspice, with reference set.
  shell sed 's/^\.param reference=0$/.param reference=1/' run.sp > reference_receive.sp
  shell ngspice -b reference_receive.sp > reference_receive.log 2>&1
  shell sed 's/^\.param reference=0$/.param reference=2/' run.sp > reference_transmit.sp
  shell ngspice -b reference_transmit.sp > reference_transmit.log 2>&1
end

if reference eq 1
  tran 1p 6n 0 $&tmax
  wrdata sequence_ref_receive.txt v(tx_src) v(ant_src) v(ant) v(rx)
end
if reference eq 2
  tran 1p 6n 0 $&tmax
  wrdata sequence_ref_transmit.txt v(tx_src) v(ant_src) v(ant) v(rx)
end
.endc
.end
