sequence: whole switch with the synthesised sequencer, mode steps and switching tones

.include spice/tr_switch.spice
* 1 pS from every node to ground: without it the operating point of the
* extracted isolated core failed in some runs (design notes, Isolated core).
.options rshunt=1e12

* Mode steps every 64 ns from the release of reset at 20 ns:
* isolate, transmit, receive, transmit, loopback, transmit. The run ends
* 46 ns after the make edge of the last transmit.
* reference=1 or 2 replaces the run by a short one that starts from the
* operating point of receive (1) or transmit (2), with the clock stopped and
* the enables of that mode held.
* ngspice's own solver: on KLU the operating point of the isolated core failed
* and ngspice fell back to a transient one (design notes, Isolated core).

.param reference=0
.csparam reference={reference}
.param tone_amp=0.2
.param edge=100p
.param tmax=5p
.csparam tmax={tmax}
* d_cosim's own default output delay, written out so that a record run can move it.
.param cosim_delay=1n
.param gated={reference==0 ? 1 : 0}
.param amp_tx={reference==1 ? 0 : tone_amp}
.param amp_ant={reference==2 ? 0 : tone_amp}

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
vm1 m1_src 0 pwl(0 0 148n 0 {148n+edge} {vdd_logic} 212n {vdd_logic} {212n+edge} 0
+ 276n 0 {276n+edge} {vdd_logic} 340n {vdd_logic} {340n+edge} 0)
vm0 m0_src 0 pwl(0 0 84n 0 {84n+edge} {vdd_logic} 148n {vdd_logic} {148n+edge} 0
+ 212n 0 {212n+edge} {vdd_logic})
rm1 m1_src m1_in 50
rm0 m0_src m0_in 50
xm1 mode_1 m1_in vdd_logic 0 sg13g2_buf_2
xm0 mode_0 m0_in vdd_logic 0 sg13g2_buf_2

* SEQUENCER
* The gate-level sequencer runs in Icarus through d_cosim, because on the
* kit's transistor cells one corner took far over ten minutes. Its outputs
* reach the switch through kit buffers. The bridges have one threshold, so no
* input edge passes through an unknown state.
aintake [clk rst_n mode_1 mode_0] [d_clk d_rst_n d_mode_1 d_mode_0] logic_in
.model logic_in adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1p fall_delay=1p
aseq [d_clk d_rst_n d_mode_1 d_mode_0]
+ [d_tx_series d_rx_series d_tx_shunt d_rx_shunt d_ant_shunt d_loop_tx d_loop_rx d_busy] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer_cosim.vvp"]
+ delay={cosim_delay}

* Reference runs take the enables of their mode from fixed levels instead.
* XSPICE gates settle in the operating point, where the cosimulation has
* given no output yet.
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
vheld_tx_series held_tx_series 0 {reference==2 ? vdd_logic : 0}
vheld_rx_series held_rx_series 0 {reference==1 ? vdd_logic : 0}
vheld_tx_shunt held_tx_shunt 0 {reference==1 ? vdd_logic : 0}
vheld_rx_shunt held_rx_shunt 0 {reference==2 ? vdd_logic : 0}
aheld [pick held_tx_series held_rx_series held_tx_shunt held_rx_shunt]
+ [d_pick h_tx_series h_rx_series h_tx_shunt h_rx_shunt] logic_in
xs_tx_series d_tx_series h_tx_series d_pick s_tx_series hold_select
xs_rx_series d_rx_series h_rx_series d_pick s_rx_series hold_select
xs_tx_shunt d_tx_shunt h_tx_shunt d_pick s_tx_shunt hold_select
xs_rx_shunt d_rx_shunt h_rx_shunt d_pick s_rx_shunt hold_select
aoff [vss vss vss] [h_ant_shunt h_loop_tx h_loop_rx] logic_in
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
* operating point, or the point can land on a false one (design review,
* finding 20): reset with every gate off in the main run, receive or transmit
* in a reference run.
.if (reference == 1)
.include build/feeds/receive.spice
.elseif (reference == 2)
.include build/feeds/transmit.spice
.else
.include build/feeds/reset.spice
.endif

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
* Inner nets are named whole, so that the names of the extracted core can
* stand in for them.
* The core is xcore, its wells' level xwells beside it.
set inner = ( xcore.xswitch.g_tx_series xcore.xswitch.g_rx_series
+ xcore.xswitch.g_tx_shunt xcore.xswitch.g_rx_shunt xcore.xswitch.g_ant_shunt
+ xcore.xloop.g_loop_tx xcore.xloop.g_loop_rx xcore.xswitch.return_tx
+ xcore.xswitch.return_rx xcore.xswitch.return_ant xcore.xloop.inner_tx
+ xcore.xloop.inner_rx )
foreach node $inner
  save v(xdut.{$node})
end
save v(xdut.tx_node) v(xdut.ant_node) v(xdut.rx_node) v(vdd) v(vss)
foreach gate tx_series rx_series tx_shunt rx_shunt ant_shunt loop_tx loop_rx
  save v(xdut.xls_{$gate}.stage_2) v(xdut.gate_{$gate})
end
* every body and deep n-well beside its feed at the transient's first point,
* its operating point: reset in the main run, each reference in its mode
if reference eq 0
  shell PYTHONPATH=$ROOT python3 -m measure.feeds levels reset --label main --point first --script feed_levels.sp --saves feed_saves.sp
end
if reference eq 1
  shell PYTHONPATH=$ROOT python3 -m measure.feeds levels receive --label receive --point first --script feed_levels_receive.sp --levels well_levels_receive.txt --saves feed_saves.sp
end
if reference eq 2
  shell PYTHONPATH=$ROOT python3 -m measure.feeds levels transmit --label transmit --point first --script feed_levels_transmit.sp --levels well_levels_transmit.txt --saves feed_saves.sp
end
source feed_saves.sp

if reference eq 0
  tran 1p 410n 0 $&tmax
  source feed_levels.sp
  wrdata sequence_main.txt v(tx_src) v(ant_src) v(ant) v(rx) v(en_tx_series) v(en_rx_series)
  + v(en_tx_shunt) v(en_rx_shunt) v(en_ant_shunt) v(en_loop_tx) v(en_loop_rx)

  * GATE OXIDE
  define worse(a, b) ((a ge b) * a + (a lt b) * b)
  define across(g, a, b) worse(vecmax(abs(g - a)), vecmax(abs(g - b)))
  let stress = 0
  let stress = worse(stress, across(v(xdut.$inner[1]), v(xdut.tx_node), v(xdut.ant_node)))
  let stress = worse(stress, across(v(xdut.$inner[2]), v(xdut.ant_node), v(xdut.rx_node)))
  let stress = worse(stress, across(v(xdut.$inner[3]), v(xdut.tx_node), v(xdut.$inner[8])))
  let stress = worse(stress, across(v(xdut.$inner[4]), v(xdut.rx_node), v(xdut.$inner[9])))
  let stress = worse(stress, across(v(xdut.$inner[5]), v(xdut.ant_node), v(xdut.$inner[10])))
  let stress = worse(stress, across(v(xdut.$inner[6]), v(xdut.tx_node), v(xdut.$inner[11])))
  let stress = worse(stress, across(v(xdut.$inner[7]), v(xdut.rx_node), v(xdut.$inner[12])))
  foreach gate tx_series rx_series tx_shunt rx_shunt ant_shunt loop_tx loop_rx
    let stress = worse(stress, across(v(xdut.xls_{$gate}.stage_2), v(vdd), v(vss)))
    let stress = worse(stress, across(v(xdut.xls_{$gate}.stage_2), v(xdut.gate_{$gate}), v(vss)))
  end
  echo "gate_stress_v = $&stress"

  * REFERENCE RUNS
  * The cosimulation library runs once in a process, so each reference run is
  * this deck again in a child ngspice, with reference set. sed writes the
  * copy itself because ngspice takes a redirect in a shell line as its own.
  shell sed -n -e "s/^.param reference=0/.param reference=1/" -e "w reference_receive.sp" run.sp
  shell ngspice -b -o reference_receive.log reference_receive.sp
  shell sed -n -e "s/^.param reference=0/.param reference=2/" -e "w reference_transmit.sp" run.sp
  shell ngspice -b -o reference_transmit.log reference_transmit.sp

  * BODY AND DEEP N-WELL OFFSETS
  * Of the three operating points, the main run's and each reference's;
  * measure.bodies sets the worst of each kind.
  shell PYTHONPATH=$ROOT python3 -m measure.bodies well_levels.txt well_levels_receive.txt well_levels_transmit.txt --script well_offsets.sp
  source well_offsets.sp
  print body_offset_mv deep_nwell_offset_mv tap_offset_mv
end

if reference eq 1
  tran 1p 6n 0 $&tmax
  wrdata sequence_ref_receive.txt v(tx_src) v(ant_src) v(ant) v(rx)
  source feed_levels_receive.sp
end
if reference eq 2
  tran 1p 6n 0 $&tmax
  wrdata sequence_ref_transmit.txt v(tx_src) v(ant_src) v(ant) v(rx)
  source feed_levels_transmit.sp
end
.endc
.end
