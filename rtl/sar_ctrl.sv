module sar_ctrl #(
  parameter int FIRST_TRACK = 4
) (
  input  logic       clk,
  input  logic       pd,
  input  logic       comp,
  output logic       trk,
  output logic       cmp_en,
  output logic       pd_a,
  output logic       wake,
  output logic [9:0] b,
  output logic [9:0] bn,
  output logic [9:0] dout,
  output logic       drdy
);

  typedef enum logic [1:0] {
    SLEEP,
    BOOST,
    TRACK,
    TRIAL
  } state_t;

  localparam logic [7:0] FIRST_TRACK_LEFT = 8'(FIRST_TRACK - 1);

  state_t     state;
  logic [1:0] sync;
  logic       run;
  logic [7:0] track_left;
  logic [3:0] trial_bit;
  logic [9:0] trial_mask;
  logic [9:0] decided;
  logic       armed;

  // reset synchroniser: pd clears both flip-flops at once, and its release
  // reaches the rest of the controller only through both (run = sync[1]), so
  // a release near a clock edge that leaves the first flip-flop undecided has
  // a cycle to resolve before any other register leaves reset
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      sync <= 2'b00;
    end else begin
      sync <= {sync[0], 1'b1};
    end
  end

  assign run = sync[1];
  assign pd_a = ~run;

  // bn stays low until the first trial: after a release the N arms would
  // otherwise jump to VREF under floating top plates, which the first track
  // then drags below VSS through the opened ground switches
  assign bn = armed ? ~b : 10'd0;

  // code after the comparator has settled the bit under trial
  assign trial_mask = 10'd1 << trial_bit;
  assign decided = comp ? b : b & ~trial_mask;

  // every other register leaves reset on run alone, at the second rising
  // edge after the release, and first moves at the third; pd still clears
  // them, dout and drdy too, at once through the synchroniser
  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      state <= SLEEP;
      trk <= 1'b0;
      cmp_en <= 1'b0;
      wake <= 1'b0;
      track_left <= 8'd0;
      trial_bit <= 4'd0;
      b <= 10'd0;
      armed <= 1'b0;
      dout <= 10'd0;
      drdy <= 1'b0;
    end else begin
      drdy <= 1'b0;
      case (state)
        // the first edge out of reset
        SLEEP: begin
          state <= BOOST;
          wake <= 1'b1;
        end

        // boost capacitors charge for one cycle before the first track
        BOOST: begin
          state <= TRACK;
          trk <= 1'b1;
          track_left <= FIRST_TRACK_LEFT;
        end

        TRACK: begin
          if (track_left == 8'd0) begin
            state <= TRIAL;
            trk <= 1'b0;
            wake <= 1'b0;
            cmp_en <= 1'b1;
            armed <= 1'b1;
            trial_bit <= 4'd9;
            b <= 10'b10_0000_0000;
          end else begin
            track_left <= track_left - 8'd1;
          end
        end

        TRIAL: begin
          if (trial_bit == 4'd0) begin
            state <= TRACK;
            trk <= 1'b1;
            cmp_en <= 1'b0;
            track_left <= 8'd0;
            b <= decided;
            dout <= decided;
            drdy <= 1'b1;
          end else begin
            trial_bit <= trial_bit - 4'd1;
            b <= decided | (trial_mask >> 1);
          end
        end
      endcase
    end
  end

endmodule
