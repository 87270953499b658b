// One radar frame of the sequencer RTL and the switch model, with the path losses of each window.

`timescale 1ns / 1ps

module frame_tb;

  localparam realtime PERIOD = 5.0;  // 200 MHz
  localparam realtime SAMPLE = 0.1;  // loss sampling step
  localparam real BAND_DB = 0.1;     // a path counts as settled within this of its window-end loss
  localparam int MAX_SAMPLES = 40000;

  localparam logic [1:0] ISOLATE  = 2'b00;
  localparam logic [1:0] TRANSMIT = 2'b01;
  localparam logic [1:0] RECEIVE  = 2'b10;
  localparam logic [1:0] LOOPBACK = 2'b11;

  // FRAME
  // Four pulses of a 2 us repetition interval, each 100 ns of transmit and
  // 1.8 us of receive, then a loopback check and the idle state.
  localparam int WINDOWS = 11;

  function automatic logic [1:0] frame_mode(input int index);
    if (index == 0 || index == WINDOWS - 1) return ISOLATE;
    if (index == WINDOWS - 2) return LOOPBACK;
    return index % 2 ? TRANSMIT : RECEIVE;
  endfunction

  function automatic realtime frame_length(input int index);
    case (frame_mode(index))
      TRANSMIT: return 100.0;
      RECEIVE:  return 1800.0;
      default:  return 500.0;
    endcase
  endfunction

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [1:0] mode = ISOLATE;
  logic       en_tx_series, en_rx_series, en_tx_shunt, en_rx_shunt;
  logic       en_ant_shunt, en_loop_tx, en_loop_rx, busy;

  real tx_in = 0.0, ant_in = 0.0, rx_in = 0.0;
  real tx_out, ant_out, rx_out;
  real vdd = 3.3, vdd_logic = 1.2;

  sequencer seq (.*);

  tr_switch_model dut (.*);

`ifdef MODEL_PARAMETERS
  `include "model_parameters.svh"
`endif

  always #(PERIOD / 2) clk = ~clk;

  // WINDOW RECORD
  real     through[MAX_SAMPLES];
  int      samples;
  realtime window_start, busy_fall;
  bit      busy_seen;

  function automatic real through_loss(input logic [1:0] code);
    case (code)
      TRANSMIT: return dut.loss_tx_ant_db;
      RECEIVE:  return dut.loss_ant_rx_db;
      LOOPBACK: return dut.loss_tx_rx_db;
      default:  return dut.loss_tx_ant_db < dut.loss_ant_rx_db ? dut.loss_tx_ant_db : dut.loss_ant_rx_db;
    endcase
  endfunction

  function automatic string name_of(input logic [1:0] code);
    case (code)
      TRANSMIT: return "transmit";
      RECEIVE:  return "receive";
      LOOPBACK: return "loopback";
      default:  return "isolate";
    endcase
  endfunction

  always @(negedge busy) if (busy_seen) busy_fall = $realtime;
  always @(posedge busy) busy_seen = 1'b1;

  initial begin
    int index;
    realtime settled;
    real final_loss;
    $display("window  mode      start_ns  busy_ns  settled_ns  tx_ant_db  ant_rx_db  tx_rx_db");
    #(20 * PERIOD) rst_n = 1'b1;
    #(40 * PERIOD);
    for (index = 0; index < WINDOWS; index++) begin
      busy_seen = 1'b0;
      busy_fall = $realtime;
      window_start = $realtime;
      mode = frame_mode(index);
      samples = 0;
      repeat ($rtoi(frame_length(index) / SAMPLE)) begin
        #(SAMPLE);
        if (samples < MAX_SAMPLES) through[samples++] = through_loss(frame_mode(index));
      end
      // Settled from the last sample outside the band around the window-end loss
      final_loss = through_loss(frame_mode(index));
      settled = 0.0;
      for (int i = samples - 1; i >= 0; i--)
        if (through[i] > final_loss + BAND_DB || through[i] < final_loss - BAND_DB) begin
          settled = (i + 1) * SAMPLE;
          break;
        end
      $display("%6d  %-8s  %8.1f  %7.1f  %10.1f  %9.2f  %9.2f  %8.2f", index, name_of(frame_mode(index)),
               window_start, busy_seen ? busy_fall - window_start : 0.0, settled, dut.loss_tx_ant_db,
               dut.loss_ant_rx_db, dut.loss_tx_rx_db);
    end
    $finish;
  end

endmodule
