// Self-checking bench of the sequencer driving the behavioural model of the switch.

`timescale 1ns / 1ps

module sequencer_tb;

  localparam realtime PERIOD = 5.0;       // 200 MHz
  localparam int DEAD_CYCLES = 2;         // 10 ns from break to make
  localparam int SYNC_EDGES = 3;          // two synchroniser flops, then the break edge
  localparam int MAX_PIN_TO_MAKE = 6;     // clocks
  localparam realtime LATENCY = MAX_PIN_TO_MAKE * PERIOD;
  localparam realtime SLACK = 0.001;      // timing rounding of the checks
  localparam real PROBE = 0.01;           // V peak, -30 dBm, far under compression
  localparam real TOLERANCE_DB = 0.01;
  localparam int REPORTED = 30;           // failures printed in full
  localparam int SCENARIOS = 11;

  localparam logic [1:0] ISOLATE  = 2'b00;
  localparam logic [1:0] TRANSMIT = 2'b01;
  localparam logic [1:0] RECEIVE  = 2'b10;
  localparam logic [1:0] LOOPBACK = 2'b11;

  // ENABLES
  // Bit order as the sequencer's outputs and the model's inputs
  localparam logic [6:0] TX_SERIES = 7'b1000000;
  localparam logic [6:0] RX_SERIES = 7'b0100000;
  localparam logic [6:0] TX_SHUNT  = 7'b0010000;
  localparam logic [6:0] RX_SHUNT  = 7'b0001000;
  localparam logic [6:0] ANT_SHUNT = 7'b0000100;
  localparam logic [6:0] LOOP_TX   = 7'b0000010;
  localparam logic [6:0] LOOP_RX   = 7'b0000001;

  // Written from the mode table of the switch, not from the RTL.
  function automatic logic [6:0] pattern(input logic [1:0] code);
    case (code)
      ISOLATE:  return TX_SHUNT | RX_SHUNT;
      TRANSMIT: return TX_SERIES | RX_SHUNT;
      RECEIVE:  return RX_SERIES | TX_SHUNT;
      LOOPBACK: return ANT_SHUNT | LOOP_TX | LOOP_RX;
      default:  return 7'bxxxxxxx;
    endcase
  endfunction

  // CONFLICTS
  // Pairs that no mode holds and that would do harm if they met, even for a
  // moment: a branch shorted under its own through path, TX into RX, or the
  // loop open beside a through path.
  localparam int CONFLICTS = 9;

  function automatic logic [6:0] conflict(input int index);
    case (index)
      0:       return TX_SERIES | TX_SHUNT;   // transmitter into ground
      1:       return RX_SERIES | RX_SHUNT;   // antenna into ground
      2:       return TX_SERIES | RX_SERIES;  // transmitter into the receiver
      3:       return TX_SERIES | ANT_SHUNT;  // transmitter into ground at ANT
      4:       return RX_SERIES | ANT_SHUNT;  // antenna into ground
      5:       return TX_SERIES | LOOP_TX;    // loop beside the transmit path
      6:       return TX_SERIES | LOOP_RX;
      7:       return RX_SERIES | LOOP_TX;    // loop beside the receive path
      8:       return RX_SERIES | LOOP_RX;
      default: return '0;
    endcase
  endfunction

  function automatic string mode_name(input logic [1:0] code);
    case (code)
      ISOLATE:  return "isolate";
      TRANSMIT: return "transmit";
      RECEIVE:  return "receive";
      LOOPBACK: return "loopback";
      default:  return "unknown";
    endcase
  endfunction

  function automatic string show(input logic [6:0] value);
    string text;
    if ($isunknown(value)) return $sformatf("{%b}", value);
    text = "";
    if (value & TX_SERIES) text = {text, " tx_series"};
    if (value & RX_SERIES) text = {text, " rx_series"};
    if (value & TX_SHUNT)  text = {text, " tx_shunt"};
    if (value & RX_SHUNT)  text = {text, " rx_shunt"};
    if (value & ANT_SHUNT) text = {text, " ant_shunt"};
    if (value & LOOP_TX)   text = {text, " loop_tx"};
    if (value & LOOP_RX)   text = {text, " loop_rx"};
    if (text == "") return "{all off}";
    return {"{", text, " }"};
  endfunction

  // A set that lies within one mode, which a break leaves
  function automatic bit within_a_mode(input logic [6:0] value);
    for (int code = 0; code < 4; code++)
      if ((value & ~pattern(code)) == '0) return 1'b1;
    return 1'b0;
  endfunction

  function automatic bit whole_mode(input logic [6:0] value);
    for (int code = 0; code < 4; code++)
      if (value == pattern(code)) return 1'b1;
    return 1'b0;
  endfunction

  // DEVICES
  logic       clk = 1'b0;
  logic       rst_n;
  logic [1:0] mode = ISOLATE;
  logic       en_tx_series, en_rx_series, en_tx_shunt, en_rx_shunt;
  logic       en_ant_shunt, en_loop_tx, en_loop_rx, busy;
  logic [6:0] enables;

  real tx_in = 0.0, ant_in = 0.0, rx_in = 0.0;
  real tx_out, ant_out, rx_out;
  real vdd = 3.3, vdd_logic = 1.2;

  sequencer dut (.*);
  tr_switch_model model (.*);

  assign enables = {en_tx_series, en_rx_series, en_tx_shunt, en_rx_shunt,
                    en_ant_shunt, en_loop_tx, en_loop_rx};

  always #(PERIOD / 2) clk = ~clk;

  // CHECKS
  int checks = 0;
  int failures = 0;
  int scenarios = 0;
  int coverage [16];  // ordered changes made, index from * 4 + to
  int unsigned seed = 7;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= REPORTED) $display("FAIL at %0.3f ns: %s", $realtime, message);
    end
  endtask

  function automatic realtime any_offset();
    return 0.05 + ($urandom(seed) % 4900) / 1000.0;
  endfunction

  // MONITORS
  // last_event is the last move of a mode pin or the release of reset; every
  // break and make must follow one within its bound.
  bit         monitoring = 1'b0;
  realtime    last_event = 0.0;
  realtime    last_fall = -1.0e6;
  realtime    busy_rise = 0.0;
  realtime    make_time = 0.0;
  logic [6:0] previous = '0;

  always @(mode) last_event = $realtime;

  always @(posedge rst_n) last_event = $realtime;

  // Conflicts and dead time at every move of the enables, even between edges
  always @(enables) begin : break_before_make
    logic [6:0] rises, falls;
    if (monitoring) begin
      check(!$isunknown(enables), $sformatf("unknown enable %b", enables));
      rises = enables & ~previous;
      falls = previous & ~enables;
      if (falls != '0) last_fall = $realtime;
      if (rises != '0)
        check($realtime - last_fall >= DEAD_CYCLES * PERIOD - SLACK,
              $sformatf("%s rose %0.2f ns after the last enable fell", show(rises), $realtime - last_fall));
      for (int index = 0; index < CONFLICTS; index++)
        check((enables & conflict(index)) != conflict(index),
              $sformatf("conflict %s in %s", show(conflict(index)), show(enables)));
      check(within_a_mode(enables), $sformatf("enables %s lie in no mode", show(enables)));
      if (!rst_n) check(enables == '0, $sformatf("enables %s in reset", show(enables)));
    end
    previous = enables;
  end

  always @(posedge busy) begin
    busy_rise = $realtime;
    if (monitoring && rst_n)
      check($realtime - last_event <= SYNC_EDGES * PERIOD + SLACK,
            $sformatf("busy rose %0.2f ns after the last pin change", $realtime - last_event));
    if (monitoring && !rst_n) check(1'b0, "busy rose in reset");
  end

  always @(negedge busy) if (rst_n) make_time = $realtime;

  always @(negedge rst_n) begin
    #0.05;
    if (monitoring)
      check(enables == '0 && busy == 1'b0,
            $sformatf("reset left %s busy %b", show(enables), busy));
  end

  // Edges, busy and the made mode, sampled after each clock edge
  logic [6:0] sampled = '0;
  logic       sampled_busy = 1'b0;
  bit         reset_seen = 1'b1;

  always @(negedge rst_n) reset_seen = 1'b1;

  always @(posedge clk) begin : clocked
    logic [6:0] rises, falls;
    #0.5;
    if (monitoring && rst_n && !reset_seen) begin
      rises = enables & ~sampled;
      falls = sampled & ~enables;
      if (rises != '0)
        check(sampled_busy && !busy, $sformatf("%s rose outside a make edge", show(rises)));
      if (falls != '0)
        check(busy, $sformatf("%s fell with busy low", show(falls)));
      if (sampled_busy && !busy) begin
        check(whole_mode(enables), $sformatf("make gave %s, which is no mode", show(enables)));
        check($realtime - busy_rise >= DEAD_CYCLES * PERIOD,
              $sformatf("make %0.2f ns after busy rose", $realtime - busy_rise));
      end
      // Once the pins have been still for the latency bound, the mode on them
      // must be made and busy low.
      if ($realtime - last_event > LATENCY)
        check(!busy && enables == pattern(mode),
              $sformatf("%s on the pins for %0.2f ns, busy %b, enables %s", mode_name(mode),
                        $realtime - last_event, busy, show(enables)));
    end
    if (monitoring && !rst_n)
      check(enables == '0 && busy == 1'b0, $sformatf("reset held but busy %b, enables %s", busy, show(enables)));
    if (rst_n) reset_seen = 1'b0;
    sampled = enables;
    sampled_busy = busy;
  end

  // PATHS THROUGH THE MODEL
  // Expected gains are the model's own parameters, so a wrong mode reads as
  // a path a few tens of dB off.
  localparam int TX_ANT = 0;
  localparam int ANT_RX = 1;
  localparam int TX_RX  = 2;

  function automatic string path_name(input int path);
    case (path)
      TX_ANT:  return "TX-ANT";
      ANT_RX:  return "ANT-RX";
      default: return "TX-RX";
    endcase
  endfunction

  function automatic real expected_db(input int path, input logic [1:0] code);
    case (path)
      TX_ANT:
        case (code)
          ISOLATE:  return model.S21_TX_ANT_ISOLATE_DB;
          TRANSMIT: return model.S21_TX_ANT_TRANSMIT_DB;
          RECEIVE:  return model.S21_TX_ANT_RECEIVE_DB;
          default:  return model.S21_TX_ANT_LOOPBACK_DB;
        endcase
      ANT_RX:
        case (code)
          ISOLATE:  return model.S21_ANT_RX_ISOLATE_DB;
          TRANSMIT: return model.S21_ANT_RX_TRANSMIT_DB;
          RECEIVE:  return model.S21_ANT_RX_RECEIVE_DB;
          default:  return model.S21_ANT_RX_LOOPBACK_DB;
        endcase
      default:
        case (code)
          ISOLATE:  return model.S21_TX_RX_ISOLATE_DB;
          TRANSMIT: return model.S21_TX_RX_TRANSMIT_DB;
          RECEIVE:  return model.S21_TX_RX_RECEIVE_DB;
          default:  return model.S21_TX_RX_LOOPBACK_DB;
        endcase
    endcase
  endfunction

  // The path that each mode opens; every other path is blocked.
  function automatic int open_path(input logic [1:0] code);
    case (code)
      TRANSMIT: return TX_ANT;
      RECEIVE:  return ANT_RX;
      LOOPBACK: return TX_RX;
      default:  return -1;
    endcase
  endfunction

  function automatic real gain_db(input real amplitude);
    return (amplitude > 0.0) ? 20.0 * $log10(amplitude / PROBE) : -1000.0;
  endfunction

  real measured_tx_ant, measured_ant_rx, measured_tx_rx;

  // One port driven at a time, so that each output holds one path.
  task automatic measure_paths();
    tx_in = PROBE;
    #0.1;
    measured_tx_ant = gain_db(ant_out);
    measured_tx_rx = gain_db(rx_out);
    tx_in = 0.0;
    ant_in = PROBE;
    #0.1;
    measured_ant_rx = gain_db(rx_out);
    ant_in = 0.0;
    #0.1;
  endtask

  function automatic real measured_db(input int path);
    case (path)
      TX_ANT:  return measured_tx_ant;
      ANT_RX:  return measured_ant_rx;
      default: return measured_tx_rx;
    endcase
  endfunction

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // The open path reads its own gain (the on-loss, or the loopback gain) and
  // every blocked path its isolation or more.
  task automatic check_paths(input logic [1:0] code);
    real measured, expected;
    #(model.SETTLE_DELAY_NS + 20.0 * model.SETTLE_TAU_NS);
    measure_paths();
    for (int path = 0; path < 3; path++) begin
      measured = measured_db(path);
      expected = expected_db(path, code);
      if (path == open_path(code))
        check(measured <= expected + TOLERANCE_DB && measured >= expected - TOLERANCE_DB,
              $sformatf("%s in %s: %0.3f dB, the model gives %0.3f dB", path_name(path), mode_name(code),
                        measured, expected));
      else
        check(measured <= expected + TOLERANCE_DB,
              $sformatf("%s blocked in %s: %0.3f dB, the model isolates to %0.3f dB", path_name(path),
                        mode_name(code), measured, expected));
    end
  endtask

  // TABLES
  // The conflict list must agree with the mode table, and the model's modes
  // must differ by more than a dB on some path for a wrong mode to show.
  task automatic check_tables();
    real difference;
    for (int code = 0; code < 4; code++)
      for (int index = 0; index < CONFLICTS; index++)
        check((pattern(code) & conflict(index)) != conflict(index),
              $sformatf("mode table: %s holds the conflict %s", mode_name(code), show(conflict(index))));
    for (int first = 0; first < 4; first++)
      for (int second = first + 1; second < 4; second++) begin
        difference = 0.0;
        for (int path = 0; path < 3; path++)
          if (magnitude(expected_db(path, first) - expected_db(path, second)) > difference)
            difference = magnitude(expected_db(path, first) - expected_db(path, second));
        check(difference > 1.0, $sformatf("the model gives %s and %s the same paths", mode_name(first),
                                          mode_name(second)));
      end
  endtask

  // STEPS
  logic [1:0] made;  // the mode last made, as the bench asked for it

  task automatic step();
    @(posedge clk);
    #1.0;
  endtask

  task automatic set_mode(input logic [1:0] code, input realtime offset);
    @(posedge clk);
    #(offset);
    mode = code;
  endtask

  task automatic hold(input int cycles);
    logic [6:0] held;
    held = enables;
    repeat (cycles) begin
      step();
      check(!busy && enables == held, $sformatf("%s held but busy %b, enables %s", mode_name(made), busy,
                                                show(enables)));
    end
  endtask

  // Waits for the make edge of code, at most the latency bound after the pin.
  task automatic wait_make(input logic [1:0] code, input realtime since);
    while (!(!busy && enables == pattern(code)) && $realtime - since < LATENCY + PERIOD) step();
    check(!busy && enables == pattern(code),
          $sformatf("%s not made: busy %b, enables %s", mode_name(code), busy, show(enables)));
    check(make_time > since && make_time - since <= LATENCY,
          $sformatf("pin to make of %s took %0.2f ns", mode_name(code), make_time - since));
  endtask

  // ONE CHANGE
  // The break drops exactly what the new mode lacks, holds for the dead time,
  // and the make raises the new mode on one edge.
  task automatic change_mode(input logic [1:0] code, input realtime offset);
    logic [6:0] earlier, broken;
    realtime pin_time;
    int edges;

    check(!busy && enables == pattern(made), $sformatf("change to %s from an unsettled %s", mode_name(code),
                                                     show(enables)));
    earlier = enables;
    set_mode(code, offset);
    pin_time = $realtime;

    edges = 0;
    while (!busy && edges < SYNC_EDGES) begin
      step();
      edges++;
      if (!busy) check(enables == earlier, $sformatf("enables moved before the break: %s", show(enables)));
    end
    broken = earlier & pattern(code);
    check(busy, $sformatf("no break within %0d clocks of the pins", SYNC_EDGES));
    check(enables == broken, $sformatf("break from %s to %s left %s, expected %s", mode_name(made),
                                       mode_name(code), show(enables), show(broken)));

    while (busy && $realtime - pin_time < LATENCY + PERIOD) begin
      step();
      if (busy) check(enables == broken, $sformatf("enables moved in the dead time: %s", show(enables)));
    end
    wait_make(code, pin_time);
    coverage[made * 4 + code]++;
    made = code;
    check_paths(code);
  endtask

  // TWO CHANGES
  // The second pin change follows the first by lag clocks, so its code
  // arrives lag clocks after the first break: one clock into the break for
  // lag 1, on the edge that would have made the first code for lag
  // DEAD_CYCLES. The dead time restarts from the enables then high and the
  // first code is never made.
  task automatic change_twice(input logic [1:0] first, input logic [1:0] second, input int lag);
    logic [6:0] earlier, broken;
    realtime pin_time;

    earlier = enables;
    set_mode(first, 1.3);
    for (int cycle = 1; cycle < lag + SYNC_EDGES + DEAD_CYCLES + 2; cycle++) begin
      @(posedge clk);
      #1.0;
      check(enables != pattern(first) || first == made,
            $sformatf("%s made though %s followed %0d clocks later", mode_name(first), mode_name(second), lag));
      if (busy) broken = enables;
      if (cycle == lag) begin
        #0.6 mode = second;
        pin_time = $realtime;
      end
    end
    wait_make(second, pin_time);
    check(broken == (earlier & pattern(first) & pattern(second)),
          $sformatf("last break from %s by %s to %s left %s", mode_name(made), mode_name(first),
                    mode_name(second), show(broken)));
    made = second;
    check_paths(second);
  endtask

  // A second change at any point up to the make of the first, from every mode
  // through every other to every other again (the first one included).
  task automatic sweep_second_change();
    logic [1:0] second;
    realtime lag;
    for (int start = 0; start < 4; start++)
      for (int first = 0; first < 4; first++)
        for (int other = 0; other < 3; other++) begin
          if (first == start) continue;
          second = (first + 1 + other) % 4;
          for (int index = 0; index < 15; index++) begin
            lag = 0.4 + 2.3 * index;
            if (made != start) change_mode(start, any_offset());
            set_mode(first, any_offset());
            #(lag) mode = second;
            #(LATENCY + PERIOD);
            check(!busy && enables == pattern(second),
                  $sformatf("%s then %s %0.1f ns later: busy %b, enables %s", mode_name(first),
                            mode_name(second), lag, busy, show(enables)));
            made = second;
            check_paths(second);
          end
        end
  endtask

  // SKEWED PINS
  // Both bits move but on either side of a clock edge, so the synchroniser
  // passes a third code for one clock.
  task automatic skewed_change(input logic [1:0] code, input bit high_first);
    realtime pin_time;
    @(posedge clk);
    #4.8;
    if (high_first) mode[1] = code[1];
    else mode[0] = code[0];
    #0.4;
    mode = code;
    pin_time = $realtime;
    wait_make(code, pin_time);
    made = code;
    check_paths(code);
  endtask

  // RESET
  task automatic assert_reset(input realtime offset);
    @(posedge clk);
    #(offset) rst_n = 1'b0;
    #0.2;
    check(enables == '0 && !busy, $sformatf("reset did not clear at once: busy %b, enables %s", busy,
                                            show(enables)));
  endtask

  // The first mode after release is made from all off.
  task automatic release_reset(input realtime offset);
    realtime release_time;
    @(posedge clk);
    #(offset) rst_n = 1'b1;
    release_time = $realtime;
    while (!busy && $realtime - release_time < SYNC_EDGES * PERIOD + PERIOD) begin
      step();
      if (!busy) check(enables == '0, $sformatf("enables %s before the first break", show(enables)));
    end
    check(busy && enables == '0, $sformatf("first break after release: busy %b, enables %s", busy,
                                           show(enables)));
    wait_make(mode, release_time);
    made = mode;
    check_paths(mode);
  endtask

  // Bounded, so that a sequencer that never breaks fails here and does not hang.
  task automatic wait_break();
    int edges;
    edges = 0;
    while (!busy && edges < SYNC_EDGES) begin
      step();
      edges++;
    end
    check(busy, $sformatf("no break within %0d clocks of the pins", SYNC_EDGES));
  endtask

  task automatic in_reset(input int cycles);
    repeat (cycles) begin
      step();
      check(enables == '0 && !busy, $sformatf("in reset: busy %b, enables %s", busy, show(enables)));
    end
  endtask

  // SEQUENCE
  initial begin
    rst_n = 1'b0;
    #0.1 monitoring = 1'b1;
    check_tables();
    in_reset(3);

    // release with the pins moved in reset
    mode = TRANSMIT;
    in_reset(2);
    mode = RECEIVE;
    in_reset(2);
    release_reset(1.3);
    hold(8);
    scenarios++;

    // every ordered change once, at random points of the clock period
    change_mode(TRANSMIT, any_offset());
    change_mode(ISOLATE, any_offset());
    change_mode(RECEIVE, any_offset());
    change_mode(LOOPBACK, any_offset());
    change_mode(ISOLATE, any_offset());
    change_mode(TRANSMIT, any_offset());
    change_mode(LOOPBACK, any_offset());
    change_mode(TRANSMIT, any_offset());
    change_mode(RECEIVE, any_offset());
    change_mode(ISOLATE, any_offset());
    change_mode(LOOPBACK, any_offset());
    change_mode(RECEIVE, any_offset());
    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++)
        if (from != to)
          check(coverage[from * 4 + to] > 0, $sformatf("change from %s to %s not run", mode_name(from),
                                                       mode_name(to)));
    scenarios++;

    // pins just after and just before a clock edge
    change_mode(TRANSMIT, 0.01);
    change_mode(RECEIVE, 4.99);
    change_mode(ISOLATE, 0.01);
    change_mode(LOOPBACK, 4.99);
    scenarios++;

    // the same mode again, and a pulse on the pins between two edges
    mode = LOOPBACK;
    hold(8);
    mode[0] = 1'b1;
    hold(4);
    @(posedge clk);
    #1.0 mode = TRANSMIT;
    #2.5 mode = LOOPBACK;
    hold(10);
    scenarios++;

    // changes in the break and the dead time
    change_twice(TRANSMIT, RECEIVE, 1);
    change_twice(ISOLATE, LOOPBACK, 1);
    change_twice(RECEIVE, TRANSMIT, DEAD_CYCLES);
    change_twice(LOOPBACK, ISOLATE, DEAD_CYCLES);
    change_twice(TRANSMIT, LOOPBACK, 1);
    change_twice(ISOLATE, RECEIVE, DEAD_CYCLES);
    change_twice(LOOPBACK, TRANSMIT, 1);
    change_twice(RECEIVE, ISOLATE, DEAD_CYCLES);
    scenarios++;

    // a change withdrawn in its own dead time
    change_twice(LOOPBACK, ISOLATE, 1);
    change_twice(TRANSMIT, ISOLATE, DEAD_CYCLES);
    scenarios++;

    sweep_second_change();
    scenarios++;

    for (int code = 0; code < 4; code++) begin
      if (made != (code ^ 2'b11)) change_mode(code ^ 2'b11, any_offset());
      skewed_change(code, 1'b1);
      change_mode(code ^ 2'b11, any_offset());
      skewed_change(code, 1'b0);
    end
    scenarios++;

    // reset in the middle of a mode, with the pins moving while it is held
    change_mode(TRANSMIT, any_offset());
    assert_reset(2.2);
    in_reset(2);
    mode = LOOPBACK;
    in_reset(2);
    mode = ISOLATE;
    in_reset(3);
    release_reset(3.7);
    hold(4);
    scenarios++;

    // reset in the break and in the dead time
    set_mode(RECEIVE, any_offset());
    wait_break();
    #0.3 rst_n = 1'b0;
    #0.2 check(enables == '0 && !busy, "reset in the break did not clear the outputs");
    in_reset(3);
    release_reset(any_offset());
    set_mode(LOOPBACK, any_offset());
    wait_break();
    step();
    #0.4 rst_n = 1'b0;
    #0.2 check(enables == '0 && !busy, "reset in the dead time did not clear the outputs");
    mode = TRANSMIT;
    in_reset(3);
    release_reset(any_offset());
    hold(4);
    scenarios++;

    // a reset pulse between two edges, and releases beside an edge
    @(posedge clk);
    #1.0 rst_n = 1'b0;
    #2.0 rst_n = 1'b1;
    wait_make(TRANSMIT, $realtime);
    check_paths(TRANSMIT);
    assert_reset(any_offset());
    in_reset(2);
    release_reset(0.01);
    assert_reset(any_offset());
    mode = ISOLATE;
    in_reset(2);
    release_reset(4.99);
    hold(4);
    scenarios++;

    check(scenarios == SCENARIOS, $sformatf("%0d of %0d scenarios ran", scenarios, SCENARIOS));
    if (checks == 0) failures++;
    $display("sequencer_tb: %0d of %0d checks failed", failures, checks);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  initial begin
    #1.0e6;
    $fatal(1, "sequencer_tb: stopped at the time limit, %0d checks so far", checks);
  end

endmodule
