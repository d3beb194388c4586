// vlnggen numbers d_cosim ports in the order that Verilator lists them, which
// groups ports by width, and its shim loses bits above 31: so there is one
// input vector and two output vectors, declared narrow first, and the cosim
// build checks the generated order; d_cosim nodes, in order:
// [clk pd comp lp]
// [dout9 .. dout0 drdy bias_off trk cmp_en pd_a wake b9 .. b0 bn9 .. bn0]
module sar_ctrl_cosim (
  input  logic [3:0]  in,
  output logic [11:0] result,
  output logic [23:0] drive
);

  logic       trk;
  logic       cmp_en;
  logic       pd_a;
  logic       wake;
  logic       bias_off;
  logic [9:0] b;
  logic [9:0] bn;
  logic [9:0] dout;
  logic       drdy;

  sar_ctrl controller (
    .clk(in[3]),
    .pd(in[2]),
    .comp(in[1]),
    .lp(in[0]),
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

  assign result = {dout, drdy, bias_off};
  assign drive = {trk, cmp_en, pd_a, wake, b, bn};

endmodule
