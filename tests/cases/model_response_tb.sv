// Known-answer bench of the switch model: loss, switching response, compression, decode and supplies.

`timescale 1ns / 1ps

module model_response_tb;

  real tx_in = 0.0, ant_in = 0.0, rx_in = 0.0;
  real tx_out, ant_out, rx_out;
  real vdd = 3.3, vdd_logic = 1.2;
  logic [6:0] enables = 7'b0011000;  // isolate

  tr_switch_model #(
      .S21_TX_ANT_ISOLATE_DB(-40.0), .S21_TX_ANT_TRANSMIT_DB(-3.0), .S21_ANT_RX_TRANSMIT_DB(-30.0),
      .S21_TX_RX_TRANSMIT_DB(-25.0), .S21_TX_RX_ISOLATE_DB(-50.0), .P1DB_DBM(20.0),
      .SETTLE_DELAY_NS(2.0), .SETTLE_TAU_NS(4.0)
  ) dut (
      .tx_in, .ant_in, .rx_in, .tx_out, .ant_out, .rx_out,
      .en_tx_series(enables[6]), .en_rx_series(enables[5]), .en_tx_shunt(enables[4]),
      .en_rx_shunt(enables[3]), .en_ant_shunt(enables[2]), .en_loop_tx(enables[1]),
      .en_loop_rx(enables[0]), .vdd, .vdd_logic
  );

  initial begin
    tx_in = 0.001;
    #100.0 $display("loss_isolate_db = %.6f", -20.0 * $log10(ant_out / tx_in));
    enables = 7'b1001000;  // transmit at 100 ns
    #1.91 $display("loss_in_delay_db = %.6f", dut.loss_tx_ant_db);
    #4.1 $display("loss_one_tau_db = %.6f", dut.loss_tx_ant_db);  // 106.01 ns
    #200 $display("loss_transmit_db = %.6f", -20.0 * $log10(ant_out / tx_in));
    $display("loss_tx_rx_transmit_db = %.6f", -20.0 * $log10(rx_out / tx_in));
    tx_in = 0.0;
    ant_in = 0.001;
    #1 $display("loss_ant_tx_db = %.6f", -20.0 * $log10(tx_out / ant_in));
    ant_in = 0.0;
    tx_in = 3.16227766;  // 20 dBm across 50 ohm
    #1 $display("gain_at_p1db_db = %.6f", 20.0 * $log10(ant_out / tx_in));
    tx_in = 0.001;
    enables = 7'b0000000;  // break: no mode
    #200 $display("loss_no_mode_db = %.6f", dut.loss_tx_ant_db);
    enables = 7'b1001000;
    #200 vdd = 2.9;
    #1 $display("ant_out_unpowered = %.6f", ant_out);
    $display("loss_unpowered_db = %.6f", dut.loss_tx_ant_db);
    vdd = 3.3;
    vdd_logic = 1.0;
    #1 $display("ant_out_logic_unpowered = %.6f", ant_out);
    vdd_logic = 1.08;
    vdd = 2.97;
    #1 $display("loss_at_low_supplies_db = %.6f", dut.loss_tx_ant_db);
    $finish;
  end

endmodule
