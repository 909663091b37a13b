// ==============================================================================
// sample_search.sv    Fine sampling phase search over the lanes in use
// ==============================================================================
//
// The operating receive code is the ring code, where the receive unit matches
// the transmit unit and the bits carry no tilt. The sampling window there is
// far wider than the phase range, so its edges are found where they come
// within reach: the receive code is moved SampleReach codes slower, which
// samples every bit later, and the highest phase code that still passes is
// found; then SampleReach codes faster, and the lowest phase code that passes
// is found. Both codes stand the same distance from the ring code, so the
// phase midway between the two edges centres the window at the ring code.
// Each edge is found by halving, one test of 16 frames a step.

module sample_search
  import orpwaft_pkg::*;
(
  input  logic                   clk_i,
  input  logic                   rst_ni,
  input  logic                   start_i,
  input  logic [CodeWidth-1:0]   ring_code_i,
  input  logic [Lanes-1:0]       used_i,
  input  logic [Lanes-1:0]       lane_failed_i,
  output logic                   send_o,
  output logic [SampleWidth-1:0] send_code_o,
  output logic [CodeWidth-1:0]   rx_code_o,
  output logic                   hold_o,
  output logic                   clear_o,
  output logic                   count_o,
  output logic                   busy_o,
  output logic                   done_o,
  output logic [SampleWidth-1:0] code_o,
  output logic [SampleRun-1:0]   slow_edge_o,
  output logic [SampleRun-1:0]   fast_edge_o
);

  localparam int unsigned ClockWidth = $clog2(SampleLag + TestFrames + SettleClocks + 1);
  // Bounds of a halving, one above the phase code they stand for, so that the
  // virtual codes -1 and 16 fit
  localparam int unsigned BoundWidth = SampleRun + 1;
  localparam logic [BoundWidth-1:0] BoundTop = BoundWidth'(SampleCodes + 1);

  typedef enum logic [1:0] {
    SearchIdle   = 2'd0,
    SearchSettle = 2'd1,
    SearchTest   = 2'd2
  } state_e;

  // Which receive code a test runs at
  typedef enum logic [1:0] {
    SideSlow  = 2'd0,
    SideFast  = 2'd1,
    SideFinal = 2'd2
  } side_e;

  state_e                 state_d, state_q;
  side_e                  side_d, side_q;
  logic [ClockWidth-1:0]  clocks_d, clocks_q;
  logic [BoundWidth-1:0]  low_d, low_q, high_d, high_q;
  logic [SampleRun-1:0]   slow_d, slow_q, fast_d, fast_q;
  logic [SampleWidth-1:0] code_d, code_q;
  logic                   done_d, done_q;

  //////////////////////////////
  // Receive codes of a side  //
  //////////////////////////////

  logic [CodeWidth-1:0] slow_code, fast_code;

  assign slow_code = (ring_code_i < CodeWidth'(SampleReach)) ? '0 : ring_code_i - CodeWidth'(SampleReach);
  assign fast_code = (ring_code_i > CodeMax - CodeWidth'(SampleReach)) ? CodeMax
                                                                        : ring_code_i + CodeWidth'(SampleReach);

  always_comb begin
    case (side_q)
      SideSlow: rx_code_o = slow_code;
      SideFast: rx_code_o = fast_code;
      default:  rx_code_o = ring_code_i;
    endcase
    if (state_q == SearchIdle) begin
      rx_code_o = ring_code_i;
    end
  end

  ///////////////////////
  // Code under test   //
  ///////////////////////

  logic [BoundWidth-1:0]  middle;
  logic [SampleWidth-1:0] test_code;
  logic                   all_pass;

  assign middle    = (low_q + high_q) >> 1;
  assign test_code = (side_q == SideFinal) ? code_q : SampleWidth'(middle - 1'b1);
  assign all_pass  = &(~lane_failed_i | ~used_i);

  // slow counts the codes that pass at the slow side (its last passing code
  // plus one) and fast is the first code that passes at the fast side; each
  // passing code stands half a code inside its edge, so their mean, rounded
  // up, is the centre
  function automatic logic [SampleWidth-1:0] centre_of(logic [SampleRun-1:0] slow, logic [SampleRun-1:0] fast);
    logic [SampleRun:0] sum;
    sum = (SampleRun + 1)'(slow) + (SampleRun + 1)'(fast);
    centre_of = (sum >= (SampleRun + 1)'(2 * SampleCodes - 1)) ? SampleWidth'(SampleCodes - 1)
                                                              : SampleWidth'(sum >> 1);
  endfunction

  //////////////
  // Sequence //
  //////////////

  always_comb begin
    state_d  = state_q;
    side_d   = side_q;
    clocks_d = clocks_q + 1'b1;
    low_d    = low_q;
    high_d   = high_q;
    slow_d   = slow_q;
    fast_d   = fast_q;
    code_d   = code_q;
    done_d   = 1'b0;

    send_o      = 1'b0;
    send_code_o = test_code;
    hold_o      = 1'b0;
    clear_o     = 1'b0;
    count_o     = 1'b0;

    case (state_q)
      SearchIdle: begin
        clocks_d = '0;
        if (start_i) begin
          state_d = SearchSettle;
          side_d  = SideSlow;
          low_d   = '0;
          high_d  = BoundTop;
          slow_d  = '0;
          fast_d  = SampleRun'(SampleCodes);
          code_d  = SampleMid;
        end
      end

      // A new receive code: the deserialiser is held as in the sweep, and the
      // bias settles before the first test
      SearchSettle: begin
        hold_o = (clocks_q < ClockWidth'(HoldClocks));
        if (clocks_q == ClockWidth'(SettleClocks - 1)) begin
          state_d  = SearchTest;
          clocks_d = '0;
        end
      end

      // A phase command, then 16 frames counted SampleLag clocks after it
      SearchTest: begin
        send_o  = (clocks_q == '0);
        clear_o = (clocks_q == ClockWidth'(SampleLag - 1));
        count_o = (clocks_q >= ClockWidth'(SampleLag)) && (clocks_q < ClockWidth'(SampleLag + TestFrames));
        if (clocks_q == ClockWidth'(SampleLag + TestFrames)) begin
          clocks_d = '0;
          case (side_q)
            SideSlow: begin
              // later codes sample later still: a pass moves the edge up
              if (all_pass) low_d = middle; else high_d = middle;
              if (high_d - low_d == BoundWidth'(1)) begin
                slow_d  = SampleRun'(low_d);
                side_d  = SideFast;
                low_d   = '0;
                high_d  = BoundTop;
                state_d = SearchSettle;
              end
            end
            SideFast: begin
              // earlier codes sample earlier still: a pass moves the edge down
              if (all_pass) high_d = middle; else low_d = middle;
              if (high_d - low_d == BoundWidth'(1)) begin
                fast_d  = SampleRun'(high_d - 1'b1);
                side_d  = SideFinal;
                state_d = SearchSettle;
              end
            end
            default: begin
              // the chosen code was tested once more at the ring code, so the
              // error counters end on it
              state_d = SearchIdle;
              done_d  = 1'b1;
            end
          endcase
          if (side_q != SideFinal && side_d == SideFinal) begin
            code_d = centre_of(slow_q, fast_d);
          end
        end
      end

      default: state_d = SearchIdle;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin : p_search
    if (!rst_ni) begin
      state_q  <= SearchIdle;
      side_q   <= SideFinal;
      clocks_q <= '0;
      low_q    <= '0;
      high_q   <= BoundTop;
      slow_q   <= '0;
      fast_q   <= '0;
      code_q   <= SampleMid;
      done_q   <= 1'b0;
    end else begin
      state_q  <= state_d;
      side_q   <= side_d;
      clocks_q <= clocks_d;
      low_q    <= low_d;
      high_q   <= high_d;
      slow_q   <= slow_d;
      fast_q   <= fast_d;
      code_q   <= code_d;
      done_q   <= done_d;
    end
  end

  assign busy_o      = (state_q != SearchIdle);
  assign done_o      = done_q;
  assign code_o      = code_q;
  assign slow_edge_o = slow_q;
  assign fast_edge_o = fast_q;

endmodule
