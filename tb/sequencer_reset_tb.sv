// Reset and break-before-make test of the sequencer RTL.

`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam int DEAD_CYCLES = 2;
  localparam realtime PERIOD = 5.0;  // 200 MHz
  localparam int MAX_PIN_TO_MAKE = 6;  // clocks

  localparam logic [1:0] ISOLATE  = 2'b00;
  localparam logic [1:0] TRANSMIT = 2'b01;
  localparam logic [1:0] RECEIVE  = 2'b10;
  localparam logic [1:0] LOOPBACK = 2'b11;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [1:0] mode = 2'bxx;
  logic       en_tx_series, en_rx_series, en_tx_shunt, en_rx_shunt;
  logic       en_ant_shunt, en_loop_tx, en_loop_rx, busy;
  logic [6:0] enables;

  int checks = 0;
  int failures = 0;
  int unknowns = 0;

  sequencer #(.DEAD_CYCLES(DEAD_CYCLES)) dut (.*);

  assign enables = {en_tx_series, en_rx_series, en_tx_shunt, en_rx_shunt,
                    en_ant_shunt, en_loop_tx, en_loop_rx};

  always #(PERIOD / 2) clk = ~clk;

  // Written out again here, not shared with the RTL, so that a wrong table is caught.
  function automatic logic [6:0] pattern(input logic [1:0] code);
    case (code)
      ISOLATE:  return 7'b0011000;
      TRANSMIT: return 7'b1001000;
      RECEIVE:  return 7'b0110000;
      LOOPBACK: return 7'b0000111;
      default:  return 7'bxxxxxxx;
    endcase
  endfunction

  function automatic string show(input logic [6:0] value);
    return $sformatf("tx_series %b rx_series %b tx_shunt %b rx_shunt %b ant_shunt %b loop_tx %b loop_rx %b",
                     value[6], value[5], value[4], value[3], value[2], value[1], value[0]);
  endfunction

  // Icarus gives $isunknown of a concatenation as 1, so each output is tested alone.
  function automatic bit outputs_unknown();
    return $isunknown(enables) || $isunknown(busy);
  endfunction

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, message);
    end
  endtask

  // Sample just after the edge, when the flip-flop outputs have moved.
  task automatic step();
    @(posedge clk);
    #0.5;
  endtask

  task automatic set_mode(input logic [1:0] code, input realtime offset);
    @(posedge clk);
    #(offset);
    mode = code;
  endtask

  // SAFETY MONITORS
  // Every output is known from the first instant of reset, and the enables
  // never show a set that some mode does not hold (so no series device is ever
  // on with its own shunt).
  initial begin
    #0.1;
    forever begin
      if (outputs_unknown()) begin
        unknowns++;
        if (unknowns <= 5) $display("FAIL at %0.3f ns: unknown output %b busy %b", $realtime, enables, busy);
      end
      @(enables or busy or posedge clk);
      #0.01;
    end
  end

  always @(enables) begin
    if (!$isunknown(enables))
      check((enables & ~pattern(ISOLATE)) == 0 || (enables & ~pattern(TRANSMIT)) == 0 ||
            (enables & ~pattern(RECEIVE)) == 0 || (enables & ~pattern(LOOPBACK)) == 0,
            $sformatf("enables outside every mode: %s", show(enables)));
  end

  // An enable may rise only on a make edge, which is where busy falls.
  logic [6:0] last_enables = '0;
  logic       last_busy = 1'b0;
  always @(posedge clk) begin
    #0.5;
    if (rst_n && !outputs_unknown())
      check((enables & ~last_enables) == 0 || (last_busy && !busy),
            $sformatf("enable rose outside a make edge: %s", show(enables)));
    last_enables = enables;
    last_busy = busy;
  end

  // ONE MODE CHANGE
  // The pin moves at an arbitrary point of the clock period. The break must come
  // within the synchroniser delay, hold for exactly DEAD_CYCLES, and the make
  // must come on a single edge no later than MAX_PIN_TO_MAKE clocks after the pin.
  task automatic change_mode(input logic [1:0] code, input realtime offset);
    logic [6:0] previous, broken;
    realtime pin_time;

    check(!busy, "change requested while busy");
    previous = enables;
    set_mode(code, offset);
    pin_time = $realtime;

    wait_break();

    broken = previous & pattern(code);
    check(enables == broken, $sformatf("break to mode %b gave %s, expected %s", code, show(enables), show(broken)));

    for (int cycle = 1; cycle < DEAD_CYCLES; cycle++) begin
      step();
      check(busy, $sformatf("busy fell after %0d dead cycles", cycle));
      check(enables == broken, $sformatf("enables moved in dead time: %s", show(enables)));
    end

    step();
    check(!busy, $sformatf("busy still high %0d clocks after the break", DEAD_CYCLES));
    check(enables == pattern(code), $sformatf("make of mode %b gave %s", code, show(enables)));
    check($realtime - pin_time <= MAX_PIN_TO_MAKE * PERIOD,
          $sformatf("pin to make took %0.2f ns", $realtime - pin_time));

    repeat (4) begin
      step();
      check(!busy && enables == pattern(code), $sformatf("mode %b did not hold: %s", code, show(enables)));
    end
  endtask

  // Enables must stay as they are until the break.
  task automatic wait_break();
    logic [6:0] previous;
    int edges;

    previous = enables;
    edges = 0;
    do begin
      step();
      edges++;
      if (!busy) check(enables == previous, $sformatf("enables moved before the break: %s", show(enables)));
    end while (!busy && edges < MAX_PIN_TO_MAKE);
    check(busy, $sformatf("no break within %0d clocks", MAX_PIN_TO_MAKE));
  endtask

  task automatic hold_mode(input logic [1:0] code);
    repeat (8) begin
      step();
      check(!busy && enables == pattern(code), $sformatf("mode %b moved with no change: %s", code, show(enables)));
    end
  endtask

  // CHANGE DURING DEAD TIME
  // The second code reaches the synchroniser output `lag` clocks after the first,
  // so it lands at break plus `lag`. Dead time must restart there from the
  // enables then high, and the first code must never be made.
  task automatic change_twice(input logic [1:0] first, input logic [1:0] second, input int lag);
    logic [6:0] previous, broken;

    check(!busy, "change requested while busy");
    previous = enables;
    set_mode(first, 1.1);
    repeat (lag) @(posedge clk);
    #1.1 mode = second;

    wait_break();
    broken = previous & pattern(first);
    check(busy && enables == broken, $sformatf("first break gave %s, expected %s", show(enables), show(broken)));

    repeat (lag - 1) begin
      step();
      check(busy && enables == broken, $sformatf("enables moved before the second break: %s", show(enables)));
    end

    step();
    broken = broken & pattern(second);
    check(busy, "busy fell at the second break");
    check(enables == broken, $sformatf("second break gave %s, expected %s", show(enables), show(broken)));

    for (int cycle = 1; cycle < DEAD_CYCLES; cycle++) begin
      step();
      check(busy && enables == broken, $sformatf("restarted dead time ended early: %s", show(enables)));
    end

    step();
    check(!busy, "busy still high after the restarted dead time");
    check(enables == pattern(second), $sformatf("make after restart gave %s", show(enables)));
    hold_mode(second);
  endtask

  // SEQUENCE
  initial begin
    rst_n = 1'b0;
    // reset with the mode pins floating
    repeat (3) step();
    check(enables == '0 && busy == 1'b0, "outputs not low in reset");

    // first mode is made from the all-off reset state
    mode = TRANSMIT;
    #1.3 rst_n = 1'b1;
    wait_break();
    check(busy && enables == '0, "first break after reset missing");
    repeat (DEAD_CYCLES - 1) begin
      step();
      check(busy && enables == '0, "dead time after reset ended early");
    end
    step();
    check(!busy && enables == pattern(TRANSMIT), $sformatf("first make gave %s", show(enables)));
    hold_mode(TRANSMIT);

    // every mode from every other mode
    change_mode(ISOLATE, 0.4);
    change_mode(TRANSMIT, 2.3);
    change_mode(RECEIVE, 4.6);
    change_mode(LOOPBACK, 1.7);
    change_mode(ISOLATE, 3.1);
    change_mode(RECEIVE, 0.9);
    change_mode(TRANSMIT, 2.8);
    change_mode(LOOPBACK, 4.2);
    change_mode(RECEIVE, 3.6);
    change_mode(ISOLATE, 1.4);
    change_mode(LOOPBACK, 2.1);
    change_mode(TRANSMIT, 0.2);

    // the same code again changes nothing
    set_mode(TRANSMIT, 2.0);
    hold_mode(TRANSMIT);

    // changes during dead time
    change_mode(ISOLATE, 1.0);
    change_twice(TRANSMIT, RECEIVE, 1);
    change_twice(LOOPBACK, TRANSMIT, 1);
    change_twice(ISOLATE, LOOPBACK, DEAD_CYCLES);
    change_twice(RECEIVE, TRANSMIT, DEAD_CYCLES);

    // asynchronous reset in the middle of a mode
    @(posedge clk);
    #2.2 rst_n = 1'b0;
    #0.2;
    check(enables == '0 && busy == 1'b0, "reset did not clear the outputs at once");
    repeat (4) begin
      step();
      check(enables == '0 && busy == 1'b0, "outputs not low in reset");
    end
    mode = LOOPBACK;
    #3.0 rst_n = 1'b1;
    wait_break();
    check(busy && enables == '0, "break after reset release missing");
    repeat (DEAD_CYCLES) step();
    check(!busy && enables == pattern(LOOPBACK), $sformatf("make after reset gave %s", show(enables)));

    // reset during dead time
    mode = RECEIVE;
    wait_break();
    check(busy && enables == (pattern(LOOPBACK) & pattern(RECEIVE)), "break before the reset missing");
    #1.0 rst_n = 1'b0;
    #0.2;
    check(enables == '0 && busy == 1'b0, "reset in dead time did not clear the outputs");
    repeat (3) step();

    if (failures == 0 && unknowns == 0)
      $display("sequencer_reset_tb: PASS (%0d checks, DEAD_CYCLES = %0d)", checks, DEAD_CYCLES);
    else
      $fatal(1, "sequencer_reset_tb: FAIL (%0d of %0d checks failed, %0d unknown outputs)",
             failures, checks, unknowns);
    $finish;
  end

  initial begin
    #(2000 * PERIOD);
    $fatal(1, "sequencer_reset_tb: FAIL (timeout)");
  end

endmodule
