// Compression curve of the switch model in transmit, ANT-TX at 10 GHz.

`timescale 1ns / 1ps

module compression_tb;

  localparam real Z0 = 50.0;
  localparam real FIRST_DBM = -10.0;
  localparam real LAST_DBM = 35.0;
  localparam real STEP_DB = 1.0;

  real tx_in = 0.0, ant_in = 0.0, rx_in = 0.0;
  real tx_out, ant_out, rx_out;
  real vdd = 3.3, vdd_logic = 1.2;
  logic [6:0] enables = 7'b1001000;  // transmit

  tr_switch_model dut (
      .tx_in, .ant_in, .rx_in, .tx_out, .ant_out, .rx_out,
      .en_tx_series(enables[6]), .en_rx_series(enables[5]), .en_tx_shunt(enables[4]),
      .en_rx_shunt(enables[3]), .en_ant_shunt(enables[2]), .en_loop_tx(enables[1]),
      .en_loop_rx(enables[0]), .vdd, .vdd_logic
  );

`ifdef MODEL_PARAMETERS
  `include "model_parameters.svh"
`endif

  function automatic real dbm(input real amplitude);
    return 10.0 * $log10(amplitude * amplitude / (2.0 * Z0) / 1.0e-3);
  endfunction

  initial begin
    real pin, small_signal, gain;
    // Settle from the start in isolate to transmit
    #(dut.SETTLE_DELAY_NS + 30.0 * dut.SETTLE_TAU_NS + 1.0);
    tx_in = 1.0e-4;
    #1 small_signal = dbm(ant_out) - dbm(tx_in);
    $display("pin_dbm  pout_dbm  gain_db  compression_db");
    for (pin = FIRST_DBM; pin <= LAST_DBM + STEP_DB / 2; pin += STEP_DB) begin
      tx_in = $sqrt(2.0 * Z0 * 1.0e-3 * 10.0 ** (pin / 10.0));
      #1 gain = dbm(ant_out) - pin;
      $display("%7.1f  %8.2f  %7.3f  %14.3f", pin, dbm(ant_out), gain, small_signal - gain);
    end
    $finish;
  end

endmodule
