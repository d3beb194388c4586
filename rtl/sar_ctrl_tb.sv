`timescale 1ps / 1ps

module sar_ctrl_tb;

  localparam int PERIOD = 45454;
  localparam int HALF = PERIOD / 2;
  localparam int FIRST_TRACK = 4;
  // rising edges after the release: pd_a falls at the second (synchroniser),
  // wake rises at the third (state leaves SLEEP), then boost, track and trials
  localparam int PD_A_EDGE = 2;
  localparam int WAKE_EDGE = PD_A_EDGE + 1;
  localparam int FIRST_DRDY_EDGE = WAKE_EDGE + 1 + FIRST_TRACK + 10;
  localparam int FRAME = 11;
  localparam int LP_FRAME = 44;
  // the lsb capture: the edge after the tenth trial, counted from a frame's first edge
  localparam int LSB_EDGE = 11;
  localparam int FIRST_DRDY_LIMIT = 20;
  localparam real VREF = 1.0;
  localparam real COMMON_MODE = 0.5;
  localparam int MAX_INPUTS = 2048;
  localparam int MAX_REPORTS = 20;
  localparam int LP_LOG = 64;

  localparam int CHECK_UNKNOWN = 0;
  localparam int CHECK_PD_CLEAR = 1;
  localparam int CHECK_COMPLEMENT = 2;
  localparam int CHECK_DOUT_HOLD = 3;
  localparam int CHECK_DRDY_WIDTH = 4;
  localparam int CHECK_SEQUENCE = 5;
  localparam int CHECK_FIRST_DRDY = 6;
  localparam int CHECK_DRDY_COUNT = 7;
  localparam int CHECK_BIAS_OFF = 8;
  localparam int CHECK_BIAS_EXCLUSIVE = 9;
  localparam int CHECK_RANGE = 10;
  localparam int CHECK_IDLE_HOLD = 11;
  localparam int CHECKS = 12;

  logic clk = 1'b0;
  logic pd = 1'b0;
  logic lp = 1'b0;
  logic comp;
  logic clock_on = 1'b1;

  logic       trk;
  logic       cmp_en;
  logic       pd_a;
  logic       wake;
  logic       bias_off;
  logic [9:0] b;
  logic [9:0] bn;
  logic [9:0] dout;
  logic       drdy;

  sar_ctrl #(.FIRST_TRACK(FIRST_TRACK)) dut (
    .clk(clk),
    .pd(pd),
    .comp(comp),
    .lp(lp),
    .trk(trk),
    .cmp_en(cmp_en),
    .pd_a(pd_a),
    .wake(wake),
    .bias_off(bias_off),
    .b(b),
    .bn(bn),
    .dout(dout),
    .drdy(drdy)
  );

  // the model's analog part at ideal parameters (+params), split about the common mode
  real vinp = COMMON_MODE;
  real vinn = COMMON_MODE;
  real still = 0.0;

  adc_analog analog (
    .clk(clk),
    .trk(trk),
    .cmp_en(cmp_en),
    .pd_a(pd_a),
    .bias_off(bias_off),
    .b(b),
    .bn(bn),
    .vinp(vinp),
    .vinn(vinn),
    .dvinp(still),
    .dvinn(still),
    .comp(comp)
  );

  integer out_file;
  string  check_name [CHECKS];
  integer evaluated [CHECKS];
  integer failed [CHECKS];

  real    inputs [MAX_INPUTS];
  integer input_count = 0;
  integer next_input = 0;
  real    vin = 0.0;
  real    held = 0.0;

  logic   started = 1'b0;
  time    release_time = 0;
  logic   release_on_edge = 1'b0;
  logic   release_late = 1'b0;
  integer lead = 0;
  integer edges_since_release = 0;
  integer drdy_count = 0;
  integer segment_drdy = 0;
  logic   segment_first = 1'b0;
  time    drdy_rise_time = 0;
  logic [9:0] last_dout = 10'd0;
  logic       bn_armed = 1'b0;

  // lp's changes, for the range rule: a frame that starts at rising edge E runs in the
  // range that lp had just before edge E-2; a change at that edge's own time leaves the
  // range open, and the frame's lsb capture edge then shows which it took
  time    lp_log_time [LP_LOG];
  logic   lp_log_value [LP_LOG];
  integer lp_log_count = 0;
  integer lp_on_release = -1;
  time    edge_t0 = 0;
  time    edge_t1 = 0;
  time    edge_t2 = 0;

  // the reference frame after the wake frame: its first edge (counted as n), that
  // edge's time, its range, and whether the rule settled the range
  integer frame_start = 0;
  time    frame_time = 0;
  logic   frame_lp = 1'b0;
  logic   frame_sure = 1'b1;
  logic   lsb_range = 1'b0;

  task automatic check(input int index, input logic pass, input string detail);
    evaluated[index] = evaluated[index] + 1;
    if (!pass) begin
      failed[index] = failed[index] + 1;
      if (failed[index] <= MAX_REPORTS)
        $fdisplay(out_file, "fail %s %0t %s", check_name[index], $time, detail);
    end
  endtask

  function automatic real dac_level(input logic [9:0] code);
    return VREF * (2.0 * code - 1023.0) / 1024.0;
  endfunction

  task automatic add_input(input real value);
    if (input_count < MAX_INPUTS) begin
      inputs[input_count] = value;
      input_count = input_count + 1;
    end
  endtask

  // clock, stoppable while powered down
  always begin
    #HALF;
    if (clock_on) clk = ~clk;
  end

  // input held at the sampling edge
  always @(posedge trk) begin
    if (started) begin
      vin = inputs[next_input % input_count];
      next_input = next_input + 1;
      vinp = COMMON_MODE + vin / 2.0;
      vinn = COMMON_MODE - vin / 2.0;
    end
  end

  always @(negedge trk) held = vin;

  // conversions; each one's range comes from the reference at the lsb capture edge, 1 ps later
  always @(posedge drdy) begin
    drdy_rise_time = $time;
    if (pd === 1'b0) begin
      real    conv_held;
      integer conv_dout;
      real    conv_cycles;
      integer conv_segment;
      drdy_count = drdy_count + 1;
      segment_drdy = segment_drdy + 1;
      conv_held = held;
      conv_dout = dout;
      conv_cycles = real'($time - release_time) / PERIOD;
      conv_segment = segment_drdy;
      if (segment_first) begin
        check(CHECK_FIRST_DRDY, ($time - release_time) <= FIRST_DRDY_LIMIT * PERIOD,
              $sformatf("first drdy %.2f cycles after release", real'($time - release_time) / PERIOD));
        segment_first = 1'b0;
      end
      #2;
      $fdisplay(out_file, "conv %.17e %0d %.3f %0d %0d", conv_held, conv_dout, conv_cycles,
                conv_segment, lsb_range);
    end
  end

  always @(negedge drdy) begin
    if (pd === 1'b0 && started)
      check(CHECK_DRDY_WIDTH, ($time - drdy_rise_time) == PERIOD,
            $sformatf("drdy high for %0t", $time - drdy_rise_time));
  end

  // no unknown output from power-down on
  always @(trk or cmp_en or pd_a or wake or bias_off or b or bn or dout or drdy or clk) begin
    if (started) begin
      #1;
      check(CHECK_UNKNOWN, (^{trk, cmp_en, pd_a, wake, bias_off, b, bn, dout, drdy}) !== 1'bx,
            $sformatf("outputs %b %b %b %b %b %b %b %b %b", trk, cmp_en, pd_a, wake, bias_off,
                      b, bn, dout, drdy));
    end
  end

  // the bias is never off in a track or a trial
  always @(trk or cmp_en or bias_off) begin
    if (started) begin
      #1;
      check(CHECK_BIAS_EXCLUSIVE, !(bias_off !== 1'b0 && (trk !== 1'b0 || cmp_en !== 1'b0)),
            $sformatf("bias_off %b with trk %b cmp_en %b", bias_off, trk, cmp_en));
    end
  end

  // power-down clears at once, and holds while asserted
  always @(posedge pd) begin
    last_dout = 10'd0;
    #1;
    check(CHECK_PD_CLEAR, {trk, cmp_en, pd_a, wake, bias_off, b, dout, drdy} === {5'b00100, 20'd0, 1'b0},
          $sformatf("at pd: trk %b cmp_en %b pd_a %b wake %b bias_off %b b %h dout %h drdy %b",
                    trk, cmp_en, pd_a, wake, bias_off, b, dout, drdy));
  end

  always @(posedge clk) begin
    #1;
    if (started && pd === 1'b1)
      check(CHECK_PD_CLEAR, {trk, cmp_en, pd_a, wake, bias_off, b, dout, drdy} === {5'b00100, 20'd0, 1'b0},
            $sformatf("in pd: trk %b cmp_en %b pd_a %b wake %b bias_off %b b %h dout %h drdy %b",
                      trk, cmp_en, pd_a, wake, bias_off, b, dout, drdy));
  end

  // bn is low from power-down until the first trial, then the complement of b
  always @(posedge pd) bn_armed = 1'b0;
  always @(posedge cmp_en) if (pd === 1'b0) bn_armed = 1'b1;

  always @(b or bn or cmp_en or pd) begin
    if (started) begin
      #1;
      check(CHECK_COMPLEMENT, bn === (bn_armed ? ~b : 10'd0),
            $sformatf("b %b bn %b armed %b", b, bn, bn_armed));
    end
  end

  // lp as it was just before time t (earlier = 1), or once every change at t is made
  function automatic logic lp_at(input time t, input logic earlier);
    for (int i = lp_log_count - 1; i >= 0 && i >= lp_log_count - LP_LOG; i--)
      if (earlier ? lp_log_time[i % LP_LOG] < t : lp_log_time[i % LP_LOG] <= t)
        return lp_log_value[i % LP_LOG];
    // the log no longer reaches back to t
    return 1'bx;
  endfunction

  task automatic set_lp(input logic value);
    lp = value;
    lp_log_time[lp_log_count % LP_LOG] = $time;
    lp_log_value[lp_log_count % LP_LOG] = value;
    lp_log_count = lp_log_count + 1;
  endtask

  // times of the last three rising edges, the current one first
  always @(posedge clk) begin
    edge_t2 = edge_t1;
    edge_t1 = edge_t0;
    edge_t0 = $time;
  end

  // pins at each rising edge after release: the wake frame, then frames of 11 cycles, or
  // of 44 in the low-power range (track, ten trials, 33 idle from the lsb capture on).
  // A release at a rising edge's own time may be taken at that edge or at the next, as a
  // synchroniser's first flip-flop resolves either way: the first edge counted after it
  // then takes the alignment (lead) from pd_a, and every other pin is checked against it
  always @(posedge clk) begin
    if (started && pd === 1'b0 && $time > release_time) begin
      logic expect_pd_a;
      logic expect_wake;
      logic expect_trk;
      logic expect_cmp_en;
      logic expect_bias_off;
      logic expect_drdy;
      logic lsb;
      logic begins;
      logic seen;
      logic rule_before;
      logic rule_after;
      integer n;
      integer m;
      edges_since_release = edges_since_release + 1;
      n = edges_since_release;
      #1;
      if (pd === 1'b0) begin
        if (n == 1 && release_on_edge) lead = pd_a === 1'b0 ? 1 : 0;
        n = n + lead;
        m = n - frame_start;
        if (n < FIRST_DRDY_EDGE) begin
          expect_pd_a = n < PD_A_EDGE;
          expect_wake = n >= WAKE_EDGE && n <= WAKE_EDGE + FIRST_TRACK;
          expect_trk = n > WAKE_EDGE && n <= WAKE_EDGE + FIRST_TRACK;
          expect_cmp_en = n > WAKE_EDGE + FIRST_TRACK;
          expect_bias_off = 1'b0;
          expect_drdy = 1'b0;
        end else begin
          // the wake frame's lsb capture starts the first frame
          lsb = n == FIRST_DRDY_EDGE || m == LSB_EDGE;
          begins = n == FIRST_DRDY_EDGE;
          if (n == FIRST_DRDY_EDGE) begin
            lsb_range = 1'b0;
          end else if (m == LSB_EDGE) begin
            // the range the pins show: idle with the bias off, or the next track
            seen = trk === 1'b0 && bias_off === 1'b1 ? 1'b1 : trk === 1'b1 && bias_off === 1'b0 ? 1'b0 : 1'bx;
            check(CHECK_RANGE, frame_sure ? seen === frame_lp : seen !== 1'bx,
                  $sformatf("edge %0d: frame of edge %0d runs in range %b, expected %b (sure %b)", n,
                            frame_start, seen, frame_lp, frame_sure));
            if (!frame_sure && seen !== 1'bx) frame_lp = seen;
            frame_sure = 1'b1;
            lsb_range = frame_lp;
          end
          if (m == (frame_lp ? LP_FRAME : FRAME)) begins = 1'b1;
          if (begins) begin
            rule_before = lp_at(edge_t2, 1'b1);
            rule_after = lp_at(edge_t2, 1'b0);
            frame_start = n;
            frame_time = $time - 1;
            frame_lp = rule_before;
            frame_sure = rule_before === rule_after;
            m = 0;
          end
          expect_pd_a = 1'b0;
          expect_wake = 1'b0;
          expect_trk = m == 0;
          expect_cmp_en = m > 0 && m < LSB_EDGE;
          expect_bias_off = m >= LSB_EDGE;
          expect_drdy = lsb;
          // idle: the arms hold the frame's code
          if (m >= LSB_EDGE)
            check(CHECK_IDLE_HOLD, b === dout && (m == LSB_EDGE || b === last_dout),
                  $sformatf("edge %0d: idle b %h dout %h, code %h", n, b, dout, last_dout));
        end
        check(CHECK_SEQUENCE,
              {pd_a, wake, trk, cmp_en, drdy} === {expect_pd_a, expect_wake, expect_trk, expect_cmp_en, expect_drdy},
              $sformatf("edge %0d: pd_a wake trk cmp_en drdy %b%b%b%b%b, expected %b%b%b%b%b", n,
                        pd_a, wake, trk, cmp_en, drdy,
                        expect_pd_a, expect_wake, expect_trk, expect_cmp_en, expect_drdy));
        check(CHECK_BIAS_OFF, bias_off === expect_bias_off,
              $sformatf("edge %0d: bias_off %b, expected %b", n, bias_off, expect_bias_off));
        check(CHECK_DOUT_HOLD, dout === last_dout || drdy === 1'b1,
              $sformatf("dout %h changed from %h without drdy", dout, last_dout));
      end
      last_dout = dout;
    end
  end

  task automatic power_down(input int offset, input int hold_cycles);
    #(offset);
    pd = 1'b1;
    repeat (hold_cycles) @(posedge clk);
  endtask

  // release_late: after the flip-flops of an edge at the same time have seen pd high;
  // lp_on_release 0 or 1: lp changes at the release's own time
  task automatic mark_release;
    if (lp_on_release >= 0) set_lp(lp_on_release[0]);
    if (release_late) pd <= 1'b0;
    else pd = 1'b0;
    release_time = $time;
    frame_start = 0;
    frame_lp = 1'b0;
    frame_sure = 1'b1;
    release_on_edge = 1'b0;
    lead = 0;
    edges_since_release = 0;
    segment_drdy = 0;
    segment_first = 1'b1;
  endtask

  task automatic wait_conversions(input int conversions);
    integer limit;
    limit = FIRST_DRDY_LIMIT + LP_FRAME * conversions + 4;
    while (segment_drdy < conversions && limit > 0) begin
      @(posedge clk);
      #1;
      limit = limit - 1;
    end
    check(CHECK_DRDY_COUNT, segment_drdy == conversions,
          $sformatf("%0d of %0d conversions", segment_drdy, conversions));
  endtask

  // release, wait for conversions, then power down at a cycle and phase of the next frame
  task automatic segment(input int release_offset, input int conversions,
                         input int pd_cycles, input int pd_offset, input int hold_cycles);
    @(posedge clk);
    #(release_offset);
    mark_release;
    release_on_edge = release_offset % PERIOD == 0;
    wait_conversions(conversions);
    repeat (pd_cycles) @(posedge clk);
    power_down(pd_offset, hold_cycles);
    check(CHECK_DRDY_COUNT, segment_drdy == conversions,
          $sformatf("%0d conversions before power-down, %0d expected", segment_drdy, conversions));
  endtask

  // release times against a rising edge: mid-cycle, then from 2 ns before to 2 ns after
  function automatic int edge_offset(input int k);
    case (k)
      0: return -HALF;
      1: return -2000;
      2: return -1000;
      3: return -300;
      4: return -1;
      5: return 0;
      6: return 1;
      7: return 300;
      8: return 1000;
      default: return 2000;
    endcase
  endfunction

  // times in signed arithmetic: an int offset added to a time would be zero-extended
  task automatic wait_until(input longint t);
    if (t > longint'($time)) #(t - longint'($time));
  endtask

  // the next frame that the rule settles in a range: the time of its first edge
  task automatic next_frame(input logic range, output longint start);
    integer limit;
    limit = 4 * LP_FRAME;
    start = longint'($time);
    while (limit > 0) begin
      @(posedge clk);
      #2;
      if (pd === 1'b0 && frame_time == $time - 2 && frame_sure && frame_lp === range) begin
        start = longint'(frame_time);
        limit = -1;
      end else begin
        limit = limit - 1;
      end
    end
    if (limit == 0)
      check(CHECK_RANGE, 1'b0, $sformatf("no frame in range %b within %0d edges", range, 4 * LP_FRAME));
  endtask

  // lp settled at `from` runs the frame found and the one after it in that range; lp
  // changes at the second one's edge k (k = its length: the next frame's first edge),
  // offset by `offset`
  task automatic change_in_frame(input logic from, input int k, input int offset);
    longint start;
    next_frame(from, start);
    wait_until(start + ((from ? LP_FRAME : FRAME) + k) * PERIOD + offset);
    set_lp(~from);
  endtask

  // as change_in_frame, but lp leaves `range` in the middle of the cycle before the rule's
  // edge of the second frame, which still runs in `range`, and comes back at its edge k
  task automatic return_in_frame(input logic range, input int k, input int offset);
    longint start;
    longint second;
    next_frame(range, start);
    second = start + (range ? LP_FRAME : FRAME) * PERIOD;
    wait_until(second - 2 * PERIOD + HALF);
    set_lp(~range);
    wait_until(second + k * PERIOD + offset);
    set_lp(range);
  endtask

  // lp away from `range` from `first` to `last` against the rule's edge of the frame after
  // the one found
  task automatic pulse(input logic range, input int first, input int last);
    longint start;
    longint rule;
    next_frame(range, start);
    rule = start + ((range ? LP_FRAME : FRAME) - 2) * PERIOD;
    wait_until(rule + first);
    set_lp(~range);
    wait_until(rule + last);
    set_lp(range);
  endtask

  // changes of lp in a frame: mid-cycle before an edge, and about the edge
  function automatic int change_offset(input int k);
    case (k)
      0: return -HALF;
      1: return -1000;
      2: return -1;
      3: return 0;
      4: return 1;
      default: return 1000;
    endcase
  endfunction

  // pulses of lp against the rule's edge: about it, ending or starting at it, between
  // edges, and across two edges
  function automatic int pulse_first(input int k);
    case (k)
      0: return -1;
      1: return -1000;
      2: return -HALF;
      3: return -1;
      4: return 0;
      5: return 0;
      6: return 1;
      7: return -PERIOD + 1;
      8: return PERIOD - 1;
      9: return -PERIOD - 1;
      10: return -1;
      default: return -PERIOD - 1;
    endcase
  endfunction

  function automatic int pulse_last(input int k);
    case (k)
      0: return 1;
      1: return 1000;
      2: return HALF;
      3: return 0;
      4: return 1;
      5: return 1000;
      6: return PERIOD - 1;
      7: return -1;
      8: return PERIOD + 1;
      9: return -PERIOD + 1;
      10: return PERIOD + 1;
      default: return 1;
    endcase
  endfunction

  integer code;
  integer step;
  integer phase;
  integer k;
  integer offset;
  real    lsb;

  initial begin
    string path;
    if (!$value$plusargs("out=%s", path)) path = "rtl_bench.txt";
    out_file = $fopen(path, "w");
    if (out_file == 0) $fatal(1, "cannot open %s", path);
    check_name[CHECK_UNKNOWN] = "unknown_output";
    check_name[CHECK_PD_CLEAR] = "pd_clear";
    check_name[CHECK_COMPLEMENT] = "complement";
    check_name[CHECK_DOUT_HOLD] = "dout_hold";
    check_name[CHECK_DRDY_WIDTH] = "drdy_width";
    check_name[CHECK_SEQUENCE] = "sequence";
    check_name[CHECK_FIRST_DRDY] = "first_drdy";
    check_name[CHECK_DRDY_COUNT] = "drdy_count";
    check_name[CHECK_BIAS_OFF] = "bias_off";
    check_name[CHECK_BIAS_EXCLUSIVE] = "bias_exclusive";
    check_name[CHECK_RANGE] = "range";
    check_name[CHECK_IDLE_HOLD] = "idle_hold";
    for (int i = 0; i < CHECKS; i++) begin
      evaluated[i] = 0;
      failed[i] = 0;
    end
    $fdisplay(out_file, "rtl_bench sar_ctrl");
    set_lp(1'b0);

    // inputs: ends, beyond the ends, mid-scale, every code once, then around DAC levels
    lsb = 2.0 * VREF / 1024.0;
    add_input(-0.999);
    add_input(0.999);
    add_input(-1.0);
    add_input(1.0);
    add_input(-1.2);
    add_input(1.2);
    add_input(0.0);
    add_input(1.0e-6);
    add_input(-1.0e-6);
    for (code = 0; code < 1024; code = code + 1) add_input(dac_level(code[9:0]) + 0.5 * lsb);
    for (code = 1; code < 1024; code = code + 1) begin
      if (code <= 3 || code >= 1020 || (code % 128) <= 1 || (code % 128) == 127) begin
        add_input(dac_level(code[9:0]) - 0.05 * lsb);
        add_input(dac_level(code[9:0]));
        add_input(dac_level(code[9:0]) + 0.05 * lsb);
      end
    end
    for (step = 0; step < 160; step = step + 1)
      add_input(-0.9995 + 1.999 * step / 159.0 + 0.37 * lsb * ((step % 5) - 2) / 2.0);

    // first power-down from a running clock
    #(3 * PERIOD + 5000);
    pd = 1'b1;
    started = 1'b1;
    repeat (5) @(posedge clk);

    // long run, released just after a rising edge (worst phase)
    segment(20, 1100, 3, HALF + 200, 3);

    // release at each phase, power down in track and in each trial
    for (phase = 0; phase < 4; phase = phase + 1) begin
      for (step = 0; step <= 10; step = step + 1) begin
        segment(phase == 0 ? 20 : phase == 1 ? HALF - 20 : phase == 2 ? HALF + 20 : PERIOD - 20,
                2 + (step % 3), step, (step % 2) ? HALF / 2 : HALF + HALF / 2, 1 + (step % 4));
      end
    end

    // release around a rising edge and at its own time, each power-down mid-conversion;
    // at its own time once more, the release then taken at the next edge
    for (step = 0; step < 10; step = step + 1)
      segment(PERIOD + edge_offset(step), 2, 1 + (step % 3), HALF, 2);
    release_late = 1'b1;
    segment(PERIOD, 2, 1, HALF, 2);
    release_late = 1'b0;

    // power-down while drdy is high, a short pulse mid-conversion, and during the wake sequence
    segment(20, 3, 0, 100, 2);
    segment(HALF, 2, 4, HALF, 1);
    @(posedge clk);
    #(HALF);
    mark_release;
    wait_conversions(2);
    repeat (5) @(posedge clk);
    #(HALF / 3);
    pd = 1'b1;
    #(300);
    mark_release;
    wait_conversions(3);
    repeat (8) @(posedge clk);
    power_down(HALF + 100, 2);
    for (step = 0; step < 8; step = step + 1) segment(20 + step * 5000, 0, step, 300, 2);

    // clock stopped in power-down, restarted before release
    segment(20, 2, 5, 1000, 2);
    clock_on = 1'b0;
    #(20 * PERIOD);
    clock_on = 1'b1;
    repeat (3) @(posedge clk);
    segment(PERIOD - 20, 40, 2, 300, 2);

    // low-power range: lp held high through power-down, a release and several frames,
    // and through a stopped clock
    set_lp(1'b1);
    segment(20, 8, 3, HALF + 200, 3);
    segment(PERIOD - 20, 6, 40, HALF, 2);
    clock_on = 1'b0;
    #(20 * PERIOD);
    clock_on = 1'b1;
    repeat (3) @(posedge clk);
    segment(HALF + 20, 5, 20, 300, 2);

    // power-down in the track and each trial of the first low-power frame, then at each
    // cycle from its lsb capture (idle) to the last trial of the next, released at four phases
    for (step = 0; step < LP_FRAME; step = step + 1) begin
      if (step < LSB_EDGE)
        segment(step % 4 == 0 ? 20 : step % 4 == 1 ? HALF - 20 : step % 4 == 2 ? HALF + 20 : PERIOD - 20,
                1, step, (step % 2) ? HALF / 2 : HALF + HALF / 2, 1 + (step % 3));
      segment(step % 4 == 0 ? PERIOD - 20 : step % 4 == 1 ? 20 : step % 4 == 2 ? HALF - 20 : HALF + 20,
              2, step, (step % 2) ? HALF + HALF / 2 : HALF / 2, 1 + (step % 3));
    end

    // lp and pd released together, in both directions, and around a rising edge
    for (step = 0; step < 10; step = step + 1) begin
      lp_on_release = step % 2;
      segment(PERIOD + edge_offset(step), 3, 1 + (step % 3), HALF, 2);
    end
    lp_on_release = -1;

    // one release for the changes of lp
    @(posedge clk);
    #(HALF);
    mark_release;
    wait_conversions(1);

    // lp changed about each edge of a frame and mid-cycle before it: first one change
    // (lowered in a low-power frame, raised in a normal one), then a change and its
    // return (raised in a low-power frame, lowered in a normal one)
    for (offset = 0; offset < 6; offset = offset + 1) begin
      for (k = 0; k <= LP_FRAME; k = k + 1) begin
        change_in_frame(1'b1, k, change_offset(offset));
        change_in_frame(1'b0, k % (FRAME + 1), change_offset(offset));
      end
    end
    set_lp(1'b1);
    for (offset = 0; offset < 6; offset = offset + 1)
      for (k = 0; k <= LP_FRAME; k = k + 1)
        return_in_frame(1'b1, k, change_offset(offset));
    set_lp(1'b0);
    for (offset = 0; offset < 6; offset = offset + 1)
      for (k = 0; k <= FRAME; k = k + 1)
        return_in_frame(1'b0, k, change_offset(offset));

    // lp toggled twice within two edges, in both ranges
    for (k = 0; k < 12; k = k + 1) begin
      pulse(1'b0, pulse_first(k), pulse_last(k));
      set_lp(1'b1);
      pulse(1'b1, pulse_first(k), pulse_last(k));
      set_lp(1'b0);
    end
    repeat (3) @(posedge clk);
    power_down(HALF, 2);
    set_lp(1'b0);

    for (int i = 0; i < CHECKS; i++)
      $fdisplay(out_file, "check %s %0d %0d", check_name[i], evaluated[i], failed[i]);
    $fdisplay(out_file, "end %0d", drdy_count);
    $fclose(out_file);
    $finish;
  end

endmodule
