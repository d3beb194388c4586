`timescale 1ps / 1fs

// +lp=0|1, and +mode=sine (+samples +cycles +amplitude +phase) or +mode=dc (+inputs +repeat)
module model_tb;

  localparam real PERIOD = 1e12 / 22e6;
  // a frame is 11 clock cycles, or 44 with lp; the wake frame is 11 cycles in either range
  localparam int FRAME = 11;
  localparam int FRAME_LP = 44;
  localparam real T_SAMPLE = 500e-9;
  localparam real T_SAMPLE_LP = 2e-6;
  localparam real PI = 3.14159265358979;
  localparam real COMMON_MODE = 0.5;
  localparam int MAX_LEVELS = 4096;

  logic clk = 1'b0;
  logic pd = 1'b0;
  logic lp = 1'b0;
  logic comp;
  logic trk, cmp_en, pd_a, wake, bias_off, drdy;
  logic [9:0] b, bn, dout;

  real vinp = COMMON_MODE;
  real vinn = COMMON_MODE;
  real dvinp = 0.0;
  real dvinn = 0.0;

  sar_ctrl controller (
    .clk(clk), .pd(pd), .comp(comp), .lp(lp), .trk(trk), .cmp_en(cmp_en), .pd_a(pd_a),
    .wake(wake), .bias_off(bias_off), .b(b), .bn(bn), .dout(dout), .drdy(drdy)
  );

  adc_analog analog (
    .clk(clk), .trk(trk), .cmp_en(cmp_en), .pd_a(pd_a), .bias_off(bias_off), .b(b), .bn(bn),
    .vinp(vinp), .vinn(vinn), .dvinp(dvinp), .dvinn(dvinn), .comp(comp)
  );

  string  mode;
  integer total;
  integer cycles;
  real    amplitude;
  real    phase;
  real    levels [MAX_LEVELS];
  integer level_count;
  integer repeats;
  integer next_sample = 0;
  integer codes = 0;
  integer out_file;
  real    t_sample;
  integer frame;
  integer edges = 0;
  integer last_code_edge;

  always #(PERIOD / 2.0) clk = ~clk;

  always @(posedge clk) edges = edges + 1;

  // differential input of sample k at t_s = k t_sample, split about the common mode
  task automatic set_input(input integer k);
    real vdiff, slope, t_s, f_in;
    if (mode == "sine") begin
      f_in = cycles / (total * t_sample);
      t_s = k * t_sample;
      vdiff = amplitude * $sin(2.0 * PI * f_in * t_s + phase);
      slope = amplitude * 2.0 * PI * f_in * $cos(2.0 * PI * f_in * t_s + phase);
    end else begin
      vdiff = levels[k / repeats];
      slope = 0.0;
    end
    vinp = COMMON_MODE + vdiff / 2.0;
    vinn = COMMON_MODE - vdiff / 2.0;
    dvinp = slope / 2.0;
    dvinn = -slope / 2.0;
  endtask

  // the next sample's input is set while its track runs
  always @(posedge trk) begin
    if (pd === 1'b0 && next_sample < total) begin
      set_input(next_sample);
      next_sample = next_sample + 1;
    end
  end

  // every code a frame after the one before, the wake frame's code 11 cycles before the next
  always @(posedge drdy) begin
    if (pd === 1'b0) begin
      if (codes > 0 && edges - last_code_edge != (codes == 1 ? FRAME : frame))
        $fatal(1, "model_tb: code %0d came %0d cycles after the one before, not %0d", codes,
               edges - last_code_edge, codes == 1 ? FRAME : frame);
      last_code_edge = edges;
      $fdisplay(out_file, "code %0d %0d", codes, dout);
      codes = codes + 1;
      if (codes == total) begin
        $fdisplay(out_file, "end %0d", codes);
        $fclose(out_file);
        $finish;
      end
    end
  end

  initial begin
    string path, inputs, lp_text;
    integer fd, got;
    real value;
    if (!$value$plusargs("out=%s", path)) $fatal(1, "model_tb: no +out");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: no +mode");
    if (!$value$plusargs("lp=%s", lp_text) || (lp_text != "0" && lp_text != "1"))
      $fatal(1, "model_tb: +lp must be 0 or 1");
    lp = lp_text == "1";
    t_sample = lp ? T_SAMPLE_LP : T_SAMPLE;
    frame = lp ? FRAME_LP : FRAME;
    if (mode == "sine") begin
      if (!$value$plusargs("samples=%d", total) || !$value$plusargs("cycles=%d", cycles)
          || !$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("phase=%f", phase))
        $fatal(1, "model_tb: sine needs +samples +cycles +amplitude +phase");
    end else if (mode == "dc") begin
      if (!$value$plusargs("inputs=%s", inputs) || !$value$plusargs("repeat=%d", repeats))
        $fatal(1, "model_tb: dc needs +inputs +repeat");
      fd = $fopen(inputs, "r");
      if (fd == 0) $fatal(1, "model_tb: cannot open %s", inputs);
      level_count = 0;
      while (!$feof(fd)) begin
        got = $fscanf(fd, "%f\n", value);
        if (got != 1 || level_count >= MAX_LEVELS) $fatal(1, "model_tb: bad input list");
        levels[level_count] = value;
        level_count = level_count + 1;
      end
      $fclose(fd);
      total = level_count * repeats;
    end else begin
      $fatal(1, "model_tb: unknown mode %s", mode);
    end
    if (total < 1) $fatal(1, "model_tb: no samples");
    out_file = $fopen(path, "w");
    if (out_file == 0) $fatal(1, "model_tb: cannot open %s", path);
    $fdisplay(out_file, "model reecap %0d", total);

    // power-down, then release just after a rising edge
    #(1.0);
    pd = 1'b1;
    repeat (3) @(posedge clk);
    #(20.0);
    pd = 1'b0;
  end

endmodule
