// Cosimulation shell of the synthesised sequencer for the sequence bench.
`timescale 1ns/1ps

module sequencer_cosim (
    input  clk,
    input  rst_n,
    input  mode_1,
    input  mode_0,
    input  reference,
    output en_tx_series,
    output en_rx_series,
    output en_tx_shunt,
    output en_rx_shunt,
    output en_ant_shunt,
    output en_loop_tx,
    output en_loop_rx,
    output busy
);

  wire [7:0] live;
  reg  [7:0] held;

  sequencer dut (
      .clk(clk),
      .rst_n(rst_n),
      .mode({mode_1, mode_0}),
      .en_tx_series(live[7]),
      .en_rx_series(live[6]),
      .en_tx_shunt(live[5]),
      .en_rx_shunt(live[4]),
      .en_ant_shunt(live[3]),
      .en_loop_tx(live[2]),
      .en_loop_rx(live[1]),
      .busy(live[0])
  );

  // REFERENCE RUNS
  // A reference run starts in the mode on the pins, with no sequencing, so
  // that its operating point is that mode's settled state.
  always @* begin
    case ({mode_1, mode_0})
      2'b00:   held = 8'b0011_0000;
      2'b01:   held = 8'b1001_0000;
      2'b10:   held = 8'b0110_0000;
      default: held = 8'b0000_1110;
    endcase
  end

  assign {en_tx_series, en_rx_series, en_tx_shunt, en_rx_shunt,
          en_ant_shunt, en_loop_tx, en_loop_rx, busy} = reference ? held : live;

endmodule
