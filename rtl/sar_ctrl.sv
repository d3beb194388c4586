module sar_ctrl #(
  parameter int FIRST_TRACK = 4,
  parameter int IDLE_CYCLES = 33
) (
  input  logic       clk,
  input  logic       pd,
  input  logic       comp,
  input  logic       lp,
  output logic       trk,
  output logic       cmp_en,
  output logic       pd_a,
  output logic       wake,
  output logic       bias_off,
  output logic [9:0] b,
  output logic [9:0] bn,
  output logic [9:0] dout,
  output logic       drdy
);

  typedef enum logic [2:0] {
    SLEEP,
    BOOST,
    TRACK,
    TRIAL,
    IDLE
  } state_t;

  localparam logic [7:0] FIRST_TRACK_LEFT = 8'(FIRST_TRACK - 1);
  localparam logic [7:0] IDLE_LEFT = 8'(IDLE_CYCLES - 1);

  state_t     state;
  logic [1:0] sync;
  logic [1:0] lp_sync;
  logic       run;
  logic       lp_frame;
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

  // lp passes two flip-flops of its own, cleared with the reset synchroniser;
  // a frame takes lp_sync[1] at its first edge and keeps it to its end, so the
  // first frame that starts three or more edges after a change of lp runs in
  // the new range
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      lp_sync <= 2'b00;
    end else begin
      lp_sync <= {lp_sync[0], lp};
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
      bias_off <= 1'b0;
      lp_frame <= 1'b0;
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

        // boost capacitors charge for one cycle before the first track; the
        // wake frame keeps lp_frame from reset, so it has no idle in either range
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

        // the lsb capture ends the trials: a low-power frame idles with the
        // arms on its code and the comparator's bias off, any other frame
        // starts the next track at once
        TRIAL: begin
          if (trial_bit == 4'd0) begin
            cmp_en <= 1'b0;
            b <= decided;
            dout <= decided;
            drdy <= 1'b1;
            if (lp_frame) begin
              state <= IDLE;
              bias_off <= 1'b1;
              track_left <= IDLE_LEFT;
            end else begin
              state <= TRACK;
              trk <= 1'b1;
              lp_frame <= lp_sync[1];
              track_left <= 8'd0;
            end
          end else begin
            trial_bit <= trial_bit - 4'd1;
            b <= decided | (trial_mask >> 1);
          end
        end

        // the bias comes back with the track, a cycle before the first trial
        IDLE: begin
          if (track_left == 8'd0) begin
            state <= TRACK;
            trk <= 1'b1;
            bias_off <= 1'b0;
            lp_frame <= lp_sync[1];
          end else begin
            track_left <= track_left - 8'd1;
          end
        end

        default: state <= SLEEP;
      endcase
    end
  end

endmodule
