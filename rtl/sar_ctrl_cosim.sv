// vlnggen numbers d_cosim ports in the order that Verilator lists them, which
// groups ports by width, and its shim loses bits above 31: so there is one
// input vector and two output vectors, declared narrow first, and the cosim
// build checks the generated order; d_cosim nodes, in order:
// [clk pd comp] [dout9 .. dout0 drdy trk cmp_en pd_a wake b9 .. b0 bn9 .. bn0]
module sar_ctrl_cosim (
  input  logic [2:0]  in,
  output logic [10:0] result,
  output logic [23:0] drive
);

  logic       trk;
  logic       cmp_en;
  logic       pd_a;
  logic       wake;
  logic [9:0] b;
  logic [9:0] bn;
  logic [9:0] dout;
  logic       drdy;

  sar_ctrl controller (
    .clk(in[2]),
    .pd(in[1]),
    .comp(in[0]),
    .trk(trk),
    .cmp_en(cmp_en),
    .pd_a(pd_a),
    .wake(wake),
    .b(b),
    .bn(bn),
    .dout(dout),
    .drdy(drdy)
  );

  assign result = {dout, drdy};
  assign drive = {trk, cmp_en, pd_a, wake, b, bn};

endmodule
