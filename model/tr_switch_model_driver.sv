// Settled transmit loss ANT-TX of the model at one small amplitude, for the model bench.

`timescale 1ns / 1ps

module tr_switch_model_driver;

  localparam logic [6:0] ISOLATE  = 7'b0011000;
  localparam logic [6:0] TRANSMIT = 7'b1001000;

  real tx_in = 0.0, ant_in = 0.0, rx_in = 0.0;
  real tx_out, ant_out, rx_out;
  real vdd = 3.3, vdd_logic = 1.2;
  real amplitude = 0.01;  // V peak at TX
  logic [6:0] enables = ISOLATE;

  tr_switch_model dut (
      .tx_in, .ant_in, .rx_in, .tx_out, .ant_out, .rx_out,
      .en_tx_series(enables[6]), .en_rx_series(enables[5]), .en_tx_shunt(enables[4]),
      .en_rx_shunt(enables[3]), .en_ant_shunt(enables[2]), .en_loop_tx(enables[1]),
      .en_loop_rx(enables[0]), .vdd, .vdd_logic
  );

`ifdef MODEL_PARAMETERS
  `include "model_parameters.svh"
`endif

  initial begin
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("vdd_logic=%f", vdd_logic));
    void'($value$plusargs("amplitude=%f", amplitude));
    #100;
    enables = TRANSMIT;
    // 30 time constants leave a residual far below 1e-6 dB
    #(dut.SETTLE_DELAY_NS + 30.0 * dut.SETTLE_TAU_NS + 1.0);
    tx_in = amplitude;
    #1;
    $display("il_transmit_model_db = %.6f", -20.0 * $log10(ant_out / tx_in));
    $finish;
  end

endmodule
