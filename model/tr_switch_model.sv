// Real-number model of the switch: per-mode path loss, tanh compression and a delayed first-order switching response.

`timescale 1ns / 1ps

module tr_switch_model #(
    // PARAMETERS
    // The block below is generated from the model bench's parameter file of
    // the run that it names, by `python3 -m model.bench --defaults FILE`.
    // BEGIN GENERATED
    // From the model bench at tt, signoff sim of 2026-12-24 on the extracted core of commit 555e973
    parameter real S21_TX_ANT_ISOLATE_DB  = -26.506,
    parameter real S21_TX_ANT_TRANSMIT_DB = -2.002,
    parameter real S21_TX_ANT_RECEIVE_DB  = -31.428,
    parameter real S21_TX_ANT_LOOPBACK_DB = -25.577,
    parameter real S21_ANT_RX_ISOLATE_DB  = -26.928,
    parameter real S21_ANT_RX_TRANSMIT_DB = -31.829,
    parameter real S21_ANT_RX_RECEIVE_DB  = -2.024,
    parameter real S21_ANT_RX_LOOPBACK_DB = -25.936,
    parameter real S21_TX_RX_ISOLATE_DB   = -53.915,
    parameter real S21_TX_RX_TRANSMIT_DB  = -33.521,
    parameter real S21_TX_RX_RECEIVE_DB   = -33.124,
    parameter real S21_TX_RX_LOOPBACK_DB  = -17.954,
    parameter real P1DB_DBM               = 18.625,  // input, at TX in transmit
    parameter real SETTLE_DELAY_NS        = 0.030,   // make edge to the start of the response
    parameter real SETTLE_TAU_NS          = 1.983,
    // END GENERATED
    parameter real VDD_MIN          = 2.97,  // 3.3 V - 10%
    parameter real VDD_LOGIC_MIN    = 1.08,  // 1.2 V - 10%
    parameter real RESPONSE_STEP_NS = 0.05  // update step of the switching response
) (
    input  real  tx_in,   ant_in,   rx_in,    // incident wave amplitude at each port, V peak across 50 ohm
    output real  tx_out,  ant_out,  rx_out,   // outgoing wave amplitude at each port
    input  logic en_tx_series, en_rx_series, en_tx_shunt, en_rx_shunt,
    input  logic en_ant_shunt, en_loop_tx, en_loop_rx,
    input  real  vdd, vdd_logic              // supplies in volts
);

  localparam real Z0 = 50.0;
  localparam real X_1DB = 0.6124647;        // root of tanh(x) / x = 10^(-1/20)
  localparam real SETTLED = 1.0e-6;         // residual share at which the response ends
  localparam real UNPOWERED_LOSS_DB = 1000.0;

  // MODE DECODE
  // Enable order and codes as the sequencer's. Any other pattern (break, dead
  // time, an unknown) is not a mode and gives isolate's loss on every path.
  typedef enum int {ISOLATE, TRANSMIT, RECEIVE, LOOPBACK, NO_MODE} mode_t;

  logic [6:0] enables;
  mode_t      mode;

  assign enables = {en_tx_series, en_rx_series, en_tx_shunt, en_rx_shunt,
                    en_ant_shunt, en_loop_tx, en_loop_rx};

  always_comb begin
    case (enables)
      7'b0011000: mode = ISOLATE;
      7'b1001000: mode = TRANSMIT;
      7'b0110000: mode = RECEIVE;
      7'b0000111: mode = LOOPBACK;
      default:    mode = NO_MODE;
    endcase
  end

  // PATH GAINS
  function automatic real magnitude(input real s21_db);
    return 10.0 ** (s21_db / 20.0);
  endfunction

  function automatic real gain_tx_ant_of(input mode_t m);
    case (m)
      TRANSMIT: return magnitude(S21_TX_ANT_TRANSMIT_DB);
      RECEIVE:  return magnitude(S21_TX_ANT_RECEIVE_DB);
      LOOPBACK: return magnitude(S21_TX_ANT_LOOPBACK_DB);
      default:  return magnitude(S21_TX_ANT_ISOLATE_DB);
    endcase
  endfunction

  function automatic real gain_ant_rx_of(input mode_t m);
    case (m)
      TRANSMIT: return magnitude(S21_ANT_RX_TRANSMIT_DB);
      RECEIVE:  return magnitude(S21_ANT_RX_RECEIVE_DB);
      LOOPBACK: return magnitude(S21_ANT_RX_LOOPBACK_DB);
      default:  return magnitude(S21_ANT_RX_ISOLATE_DB);
    endcase
  endfunction

  function automatic real gain_tx_rx_of(input mode_t m);
    case (m)
      TRANSMIT: return magnitude(S21_TX_RX_TRANSMIT_DB);
      RECEIVE:  return magnitude(S21_TX_RX_RECEIVE_DB);
      LOOPBACK: return magnitude(S21_TX_RX_LOOPBACK_DB);
      default:  return magnitude(S21_TX_RX_ISOLATE_DB);
    endcase
  endfunction

  // SWITCHING RESPONSE
  // Each path gain holds for SETTLE_DELAY_NS after a change of the enables,
  // then moves to its new value as exp(-t / SETTLE_TAU_NS). A change during a
  // response starts a new one from the gain reached. The model starts in
  // isolate, the reset state of the gate drives.
  real gain_tx_ant, gain_ant_rx, gain_tx_rx;  // present linear |S21|
  real start_tx_ant, start_ant_rx, start_tx_rx;
  real final_tx_ant, final_ant_rx, final_tx_rx;
  realtime change_time;
  mode_t target = ISOLATE;
  bit responding = 1'b0;

  initial begin
    gain_tx_ant = gain_tx_ant_of(ISOLATE);
    gain_ant_rx = gain_ant_rx_of(ISOLATE);
    gain_tx_rx  = gain_tx_rx_of(ISOLATE);
  end

  // Level-sensitive, so that enables set at time zero are not missed
  always begin
    wait (mode != target);
    target       = mode;
    change_time  = $realtime;
    start_tx_ant = gain_tx_ant;
    start_ant_rx = gain_ant_rx;
    start_tx_rx  = gain_tx_rx;
    final_tx_ant = gain_tx_ant_of(mode);
    final_ant_rx = gain_ant_rx_of(mode);
    final_tx_rx  = gain_tx_rx_of(mode);
    responding   = 1'b1;
  end

  real elapsed, residual;

  always begin
    wait (responding);
    elapsed = $realtime - change_time - SETTLE_DELAY_NS;
    residual = (elapsed < 0.0) ? 1.0 : $exp(-elapsed / SETTLE_TAU_NS);
    if (residual < SETTLED) begin
      residual   = 0.0;
      responding = 1'b0;
    end
    gain_tx_ant = final_tx_ant + (start_tx_ant - final_tx_ant) * residual;
    gain_ant_rx = final_ant_rx + (start_ant_rx - final_ant_rx) * residual;
    gain_tx_rx  = final_tx_rx  + (start_tx_rx  - final_tx_rx)  * residual;
    if (responding) #(RESPONSE_STEP_NS);
  end

  // SUPPLIES
  // Under its range the switch has no defined state: every output is 0 and
  // every loss reads UNPOWERED_LOSS_DB, with a warning on entry.
  logic supply_ok;

  assign supply_ok = (vdd >= VDD_MIN) && (vdd_logic >= VDD_LOGIC_MIN);

  always @(supply_ok) begin
    #0;  // a bench may set the supplies at time zero
    if (supply_ok !== 1'b1)
      $display("tr_switch_model: warning: vdd %.3f V or vdd_logic %.3f V under range at %.3f ns, outputs held at 0",
               vdd, vdd_logic, $realtime);
  end

  // PRESENT LOSS
  // Read by a bench as a hierarchical reference, e.g. dut.loss_tx_ant_db.
  real loss_tx_ant_db, loss_ant_rx_db, loss_tx_rx_db;

  assign loss_tx_ant_db = supply_ok ? -20.0 * $log10(gain_tx_ant) : UNPOWERED_LOSS_DB;
  assign loss_ant_rx_db = supply_ok ? -20.0 * $log10(gain_ant_rx) : UNPOWERED_LOSS_DB;
  assign loss_tx_rx_db  = supply_ok ? -20.0 * $log10(gain_tx_rx)  : UNPOWERED_LOSS_DB;

  // COMPRESSION
  // out = a_sat * tanh(g * in / a_sat) with a_sat = g * IN_1DB / X_1DB, so
  // that every path loses 1 dB at the input amplitude IN_1DB of P1DB_DBM.
  localparam real IN_1DB = $sqrt(2.0 * Z0 * 10.0 ** ((P1DB_DBM - 30.0) / 10.0));

  function automatic real compress(input real g, input real amplitude);
    real a_sat;
    a_sat = g * IN_1DB / X_1DB;
    return a_sat * $tanh(g * amplitude / a_sat);
  endfunction

  // OUTGOING WAVES
  // Reciprocal paths, each compressed on its own; port reflections are not modelled.
  assign tx_out  = supply_ok ? compress(gain_tx_ant, ant_in) + compress(gain_tx_rx, rx_in)  : 0.0;
  assign ant_out = supply_ok ? compress(gain_tx_ant, tx_in)  + compress(gain_ant_rx, rx_in) : 0.0;
  assign rx_out  = supply_ok ? compress(gain_ant_rx, ant_in) + compress(gain_tx_rx, tx_in)  : 0.0;

endmodule
