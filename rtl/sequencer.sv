// Break-before-make mode sequencer for the switch gate drives.

module sequencer #(
    parameter int DEAD_CYCLES = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,          // asynchronous to clk
    output logic       en_tx_series,
    output logic       en_rx_series,
    output logic       en_tx_shunt,
    output logic       en_rx_shunt,
    output logic       en_ant_shunt,
    output logic       en_loop_tx,
    output logic       en_loop_rx,
    output logic       busy
);

  localparam logic [1:0] ISOLATE  = 2'b00;
  localparam logic [1:0] TRANSMIT = 2'b01;
  localparam logic [1:0] RECEIVE  = 2'b10;
  localparam logic [1:0] LOOPBACK = 2'b11;

  localparam int COUNT_WIDTH = (DEAD_CYCLES > 1) ? $clog2(DEAD_CYCLES) : 1;

  // Enable order: tx_series rx_series tx_shunt rx_shunt ant_shunt loop_tx loop_rx
  function automatic logic [6:0] mode_enables(input logic [1:0] code);
    case (code)
      ISOLATE:  return 7'b0011000;
      TRANSMIT: return 7'b1001000;
      RECEIVE:  return 7'b0110000;
      LOOPBACK: return 7'b0000111;
      default:  return 7'b0000000;
    endcase
  endfunction

  // MODE SYNCHRONISER
  logic [1:0] mode_meta, mode_sync;
  logic       fill_meta, fill_sync;  // synchroniser holds a sampled mode

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode_meta <= ISOLATE;
      mode_sync <= ISOLATE;
      fill_meta <= 1'b0;
      fill_sync <= 1'b0;
    end else begin
      mode_meta <= mode;
      mode_sync <= mode_meta;
      fill_meta <= 1'b1;
      fill_sync <= fill_meta;
    end
  end

  // BREAK, DEAD TIME, MAKE
  // No reset synchroniser is needed. On the first edge after release only
  // fill_meta and mode_meta load a value other than their reset value, and
  // both are followed by a second flop.
  logic [1:0]             target;
  logic                   have_target;
  logic [COUNT_WIDTH-1:0] dead_count;
  logic [6:0]             enables;
  logic                   new_mode;

  assign new_mode = fill_sync && (!have_target || mode_sync != target);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      target      <= ISOLATE;
      have_target <= 1'b0;
      dead_count  <= '0;
      enables     <= '0;
      busy        <= 1'b0;
    end else if (new_mode) begin
      target      <= mode_sync;
      have_target <= 1'b1;
      dead_count  <= COUNT_WIDTH'(DEAD_CYCLES - 1);
      enables     <= enables & mode_enables(mode_sync);
      busy        <= 1'b1;
    end else if (busy) begin
      if (dead_count == '0) begin
        enables <= mode_enables(target);
        busy    <= 1'b0;
      end else begin
        dead_count <= dead_count - 1'b1;
      end
    end
  end

  assign {en_tx_series, en_rx_series, en_tx_shunt, en_rx_shunt,
          en_ant_shunt, en_loop_tx, en_loop_rx} = enables;

endmodule
