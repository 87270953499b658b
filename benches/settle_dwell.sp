settle_dwell: receive loss for microseconds after one switch from transmit, with the bias levels

.include spice/tr_switch.spice
* 1 pS from every node to ground: without it the operating point of the
* extracted isolated core failed in some runs (design notes, Isolated core).
.options rshunt=1e12

* The sequence bench's first three modes (isolate from the release of reset at
* 20 ns, transmit at 84 ns, receive at 148 ns), then receive held for 5 us.
* The ANT tone is on over the sequence bench's first receive window and then
* in short bursts, so that the step can grow between them; each fit window
* needs a step of 10 ps or less, which the tone itself brings (the fit refuses
* a coarser one). reference=1 replaces the run by the receive reference of the
* sequence bench, at this bench's step.
* ngspice's own solver: on KLU the operating point of the isolated core failed
* and ngspice fell back to a transient one (design notes, Isolated core).

.param reference=0
.csparam reference={reference}
.param tone_amp=0.2
.param edge=100p
.param tmax=100p
.csparam tmax={tmax}
.param cosim_delay=1n
.param gated={reference==0 ? 1 : 0}
.param amp_tx={reference==1 ? 0 : tone_amp}

* SUPPLIES
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd_logic}
* The return inductance is damped by 100 ohm, or the transient stalls on vss.
* The shunt returns' own ground, vss_rf, has a return of its own, as vss.
lgnd vss 0 50p
rgnd vss 0 100
lgnd_rf vss_rf 0 50p
rgnd_rf vss_rf 0 100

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
vm1 m1_src 0 pwl(0 0 148n 0 {148n+edge} {vdd_logic})
vm0 m0_src 0 pwl(0 0 84n 0 {84n+edge} {vdd_logic} 148n {vdd_logic} {148n+edge} 0)
rm1 m1_src m1_in 50
rm0 m0_src m0_in 50
xm1 mode_1 m1_in vdd_logic 0 sg13g2_buf_2
xm0 mode_0 m0_in vdd_logic 0 sg13g2_buf_2

* SEQUENCER
* As in the sequence bench: the gate-level sequencer in Icarus through d_cosim,
* behind kit buffers.
aintake [clk rst_n mode_1 mode_0] [d_clk d_rst_n d_mode_1 d_mode_0] logic_in
.model logic_in adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1p fall_delay=1p
aseq [d_clk d_rst_n d_mode_1 d_mode_0]
+ [d_tx_series d_rx_series d_tx_shunt d_rx_shunt d_ant_shunt d_loop_tx d_loop_rx d_busy] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer_cosim.vvp"]
+ delay={cosim_delay}

* The reference run takes the enables of receive from fixed levels.
.model logic_and d_and rise_delay=1p fall_delay=1p
.model logic_or d_or rise_delay=1p fall_delay=1p
.model logic_not d_inverter rise_delay=1p fall_delay=1p
.subckt hold_select live held pick out
anot pick keep logic_not
alive [live keep] from_live logic_and
aheld [held pick] from_held logic_and
aout [from_live from_held] out logic_or
.ends hold_select
vpick pick 0 {reference==0 ? 0 : vdd_logic}
vheld_rx_series held_rx_series 0 {reference==1 ? vdd_logic : 0}
vheld_tx_shunt held_tx_shunt 0 {reference==1 ? vdd_logic : 0}
aheld [pick held_rx_series held_tx_shunt] [d_pick h_rx_series h_tx_shunt] logic_in
aoff [vss vss vss vss vss] [h_tx_series h_rx_shunt h_ant_shunt h_loop_tx h_loop_rx] logic_in
xs_tx_series d_tx_series h_tx_series d_pick s_tx_series hold_select
xs_rx_series d_rx_series h_rx_series d_pick s_rx_series hold_select
xs_tx_shunt d_tx_shunt h_tx_shunt d_pick s_tx_shunt hold_select
xs_rx_shunt d_rx_shunt h_rx_shunt d_pick s_rx_shunt hold_select
xs_ant_shunt d_ant_shunt h_ant_shunt d_pick s_ant_shunt hold_select
xs_loop_tx d_loop_tx h_loop_tx d_pick s_loop_tx hold_select
xs_loop_rx d_loop_rx h_loop_rx d_pick s_loop_rx hold_select

aout [s_tx_series s_rx_series s_tx_shunt s_rx_shunt s_ant_shunt s_loop_tx s_loop_rx d_busy]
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
+ en_loop_tx en_loop_rx vdd vdd_logic vss vss_rf tr_switch

* FEED LEVELS
* Every body and deep n-well starts at its feed level in the mode of the
* operating point (design review, finding 20): reset with every gate off in
* the main run, receive in the reference run.
.if (reference == 1)
.include build/feeds/receive.spice
.else
.include build/feeds/reset.spice
.endif

* TONES
* 10 GHz at TX and 9 GHz at ANT, each from 50 ohm. Up to 206 ns as in the
* sequence bench; then the ANT tone alone in 3 ns bursts, about 0.1, 0.25,
* 0.5, 1, 2, 3 and 5 us after the make edge into receive.
vgate_tx gate_tx 0 pwl(0 0
+ 70n 0 70.5n 1 76n 1 76.5n 0
+ 134n 0 134.5n 1 140n 1 140.5n 0
+ 200n 0 200.5n 1 206n 1 206.5n 0)
vgate_ant gate_ant 0 pwl(0 0
+ 70n 0 70.5n 1 76n 1 76.5n 0
+ 134n 0 134.5n 1 140n 1 140.5n 0
+ 166n 0 166.5n 1 206n 1 206.5n 0
+ 270n 0 270.5n 1 273n 1 273.5n 0
+ 420n 0 420.5n 1 423n 1 423.5n 0
+ 670n 0 670.5n 1 673n 1 673.5n 0
+ 1170n 0 1170.5n 1 1173n 1 1173.5n 0
+ 2170n 0 2170.5n 1 2173n 1 2173.5n 0
+ 3170n 0 3170.5n 1 3173n 1 3173.5n 0
+ 5170n 0 5170.5n 1 5173n 1 5173.5n 0)
btx tx_src 0 v={amp_tx}*({gated}*v(gate_tx)+{1-gated})*sin(2*pi*10e9*time)
bant ant_src 0 v={tone_amp}*({gated}*v(gate_ant)+{1-gated})*sin(2*pi*9e9*time)
rtx tx_src tx 50
rant ant_src ant 50
rrx rx 0 50

.control
set num_threads=1

save v(tx_src) v(ant_src) v(ant) v(rx) v(en_tx_series) v(en_rx_series) v(en_tx_shunt)
+ v(en_rx_shunt) v(en_ant_shunt) v(en_loop_tx) v(en_loop_rx)
save v(xdut.xcore.bias) v(xdut.tx_node) v(xdut.ant_node) v(xdut.rx_node)
* every body and deep n-well beside its feed at the transient's first point,
* its operating point: reset in the main run, receive in the reference
if reference eq 0
  shell PYTHONPATH=$ROOT python3 -m measure.feeds levels reset --label main --point first --script feed_levels.sp --saves feed_saves.sp
end
if reference eq 1
  shell PYTHONPATH=$ROOT python3 -m measure.feeds levels receive --label receive --point first --script feed_levels_receive.sp --levels well_levels_receive.txt --saves feed_saves.sp
end
source feed_saves.sp

if reference eq 0
  tran 10p 5174n 0 $&tmax
  source feed_levels.sp
  wrdata settle_dwell_main.txt v(tx_src) v(ant_src) v(ant) v(rx) v(en_tx_series) v(en_rx_series)
  + v(en_tx_shunt) v(en_rx_shunt) v(en_ant_shunt) v(en_loop_tx) v(en_loop_rx)
  + v(xdut.xcore.bias) v(xdut.tx_node) v(xdut.ant_node) v(xdut.rx_node)

  * REFERENCE RUN
  * A child ngspice, as in the sequence bench, since the cosimulation runs once
  * in a process.
  shell sed -n -e "s/^.param reference=0/.param reference=1/" -e "w settle_dwell_reference.sp" run.sp
  shell ngspice -b -o settle_dwell_reference.log settle_dwell_reference.sp

  * BODY AND DEEP N-WELL OFFSETS
  * Of both operating points; measure.bodies sets the worst of each kind.
  shell PYTHONPATH=$ROOT python3 -m measure.bodies well_levels.txt well_levels_receive.txt --script well_offsets.sp
  source well_offsets.sp
  print body_offset_mv deep_nwell_offset_mv tap_offset_mv
end

if reference eq 1
  tran 1p 6n 0 $&tmax
  wrdata settle_dwell_reference.txt v(tx_src) v(ant_src) v(ant) v(rx)
  + v(xdut.xcore.bias) v(xdut.tx_node) v(xdut.ant_node) v(xdut.rx_node)
  source feed_levels_receive.sp
end
.endc
.end
