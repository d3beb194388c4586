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
  localparam int FIRST_DRDY_LIMIT = 20;
  localparam real VREF = 1.0;
  localparam real COMMON_MODE = 0.5;
  localparam int MAX_INPUTS = 2048;
  localparam int MAX_REPORTS = 20;

  localparam int CHECK_UNKNOWN = 0;
  localparam int CHECK_PD_CLEAR = 1;
  localparam int CHECK_COMPLEMENT = 2;
  localparam int CHECK_DOUT_HOLD = 3;
  localparam int CHECK_DRDY_WIDTH = 4;
  localparam int CHECK_SEQUENCE = 5;
  localparam int CHECK_FIRST_DRDY = 6;
  localparam int CHECK_DRDY_COUNT = 7;
  localparam int CHECKS = 8;

  logic clk = 1'b0;
  logic pd = 1'b0;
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
    .lp(1'b0),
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

  // conversions
  always @(posedge drdy) begin
    if (pd === 1'b0) begin
      drdy_count = drdy_count + 1;
      segment_drdy = segment_drdy + 1;
      $fdisplay(out_file, "conv %.17e %0d %.3f %0d", held, dout,
                real'($time - release_time) / PERIOD, segment_drdy);
      if (segment_first) begin
        check(CHECK_FIRST_DRDY, ($time - release_time) <= FIRST_DRDY_LIMIT * PERIOD,
              $sformatf("first drdy %.2f cycles after release", real'($time - release_time) / PERIOD));
        segment_first = 1'b0;
      end
    end
    drdy_rise_time = $time;
  end

  always @(negedge drdy) begin
    if (pd === 1'b0 && started)
      check(CHECK_DRDY_WIDTH, ($time - drdy_rise_time) == PERIOD,
            $sformatf("drdy high for %0t", $time - drdy_rise_time));
  end

  // no unknown output from power-down on
  always @(trk or cmp_en or pd_a or wake or b or bn or dout or drdy or clk) begin
    if (started) begin
      #1;
      check(CHECK_UNKNOWN, (^{trk, cmp_en, pd_a, wake, b, bn, dout, drdy}) !== 1'bx,
            $sformatf("outputs %b %b %b %b %b %b %b %b", trk, cmp_en, pd_a, wake, b, bn, dout, drdy));
    end
  end

  // power-down clears at once, and holds while asserted
  always @(posedge pd) begin
    last_dout = 10'd0;
    #1;
    check(CHECK_PD_CLEAR, {trk, cmp_en, pd_a, wake, b, dout, drdy} === {4'b0010, 20'd0, 1'b0},
          $sformatf("at pd: trk %b cmp_en %b pd_a %b wake %b b %h dout %h drdy %b",
                    trk, cmp_en, pd_a, wake, b, dout, drdy));
  end

  always @(posedge clk) begin
    #1;
    if (started && pd === 1'b1)
      check(CHECK_PD_CLEAR, {trk, cmp_en, pd_a, wake, b, dout, drdy} === {4'b0010, 20'd0, 1'b0},
            $sformatf("in pd: trk %b cmp_en %b pd_a %b wake %b b %h dout %h drdy %b",
                      trk, cmp_en, pd_a, wake, b, dout, drdy));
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

  // pins at each rising edge after release: wake, first frame, then frames of 11 cycles.
  // A release at a rising edge's own time may be taken at that edge or at the next, as a
  // synchroniser's first flip-flop resolves either way: the first edge counted after it
  // then takes the alignment (lead) from pd_a, and every other pin is checked against it
  always @(posedge clk) begin
    if (started && pd === 1'b0 && $time > release_time) begin
      logic expect_pd_a;
      logic expect_wake;
      logic expect_trk;
      logic expect_cmp_en;
      logic expect_drdy;
      integer n;
      integer m;
      edges_since_release = edges_since_release + 1;
      n = edges_since_release;
      #1;
      if (pd === 1'b0) begin
        if (n == 1 && release_on_edge) lead = pd_a === 1'b0 ? 1 : 0;
        n = n + lead;
        if (n < FIRST_DRDY_EDGE) begin
          expect_pd_a = n < PD_A_EDGE;
          expect_wake = n >= WAKE_EDGE && n <= WAKE_EDGE + FIRST_TRACK;
          expect_trk = n > WAKE_EDGE && n <= WAKE_EDGE + FIRST_TRACK;
          expect_cmp_en = n > WAKE_EDGE + FIRST_TRACK;
          expect_drdy = 1'b0;
        end else begin
          m = (n - FIRST_DRDY_EDGE) % FRAME;
          expect_pd_a = 1'b0;
          expect_wake = 1'b0;
          expect_trk = m == 0;
          expect_cmp_en = m != 0;
          expect_drdy = m == 0;
        end
        check(CHECK_SEQUENCE,
              {pd_a, wake, trk, cmp_en, drdy} === {expect_pd_a, expect_wake, expect_trk, expect_cmp_en, expect_drdy},
              $sformatf("edge %0d: pd_a wake trk cmp_en drdy %b%b%b%b%b, expected %b%b%b%b%b", n,
                        pd_a, wake, trk, cmp_en, drdy,
                        expect_pd_a, expect_wake, expect_trk, expect_cmp_en, expect_drdy));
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

  // release_late: after the flip-flops of an edge at the same time have seen pd high
  task automatic mark_release;
    if (release_late) pd <= 1'b0;
    else pd = 1'b0;
    release_time = $time;
    release_on_edge = 1'b0;
    lead = 0;
    edges_since_release = 0;
    segment_drdy = 0;
    segment_first = 1'b1;
  endtask

  task automatic wait_conversions(input int conversions);
    integer limit;
    limit = FIRST_DRDY_LIMIT + FRAME * conversions + 4;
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

  integer code;
  integer step;
  integer phase;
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
    for (int i = 0; i < CHECKS; i++) begin
      evaluated[i] = 0;
      failed[i] = 0;
    end
    $fdisplay(out_file, "rtl_bench sar_ctrl");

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

    for (int i = 0; i < CHECKS; i++)
      $fdisplay(out_file, "check %s %0d %0d", check_name[i], evaluated[i], failed[i]);
    $fdisplay(out_file, "end %0d", drdy_count);
    $fclose(out_file);
    $finish;
  end

endmodule
