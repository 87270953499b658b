// Cosimulation shell that gives the synthesised sequencer one-bit ports.
`timescale 1ns/1ps

module sequencer_cosim (
    input  clk,
    input  rst_n,
    input  mode_1,
    input  mode_0,
    output en_tx_series,
    output en_rx_series,
    output en_tx_shunt,
    output en_rx_shunt,
    output en_ant_shunt,
    output en_loop_tx,
    output en_loop_rx,
    output busy
);

  sequencer dut (
      .clk(clk),
      .rst_n(rst_n),
      .mode({mode_1, mode_0}),
      .en_tx_series(en_tx_series),
      .en_rx_series(en_rx_series),
      .en_tx_shunt(en_tx_shunt),
      .en_rx_shunt(en_rx_shunt),
      .en_ant_shunt(en_ant_shunt),
      .en_loop_tx(en_loop_tx),
      .en_loop_rx(en_loop_rx),
      .busy(busy)
  );

endmodule
