// ==============================================================================
// sample_search.sv    Fine sampling phase search over the lanes in use
// ==============================================================================

module sample_search
  import orpwaft_pkg::*;
(
  input  logic                   clk_i,
  input  logic                   rst_ni,
  input  logic                   start_i,
  input  logic [Lanes-1:0]       used_i,
  input  logic [Lanes-1:0]       lane_failed_i,
  output logic                   send_o,
  output logic [SampleWidth-1:0] send_code_o,
  output logic                   clear_o,
  output logic                   count_o,
  output logic                   busy_o,
  output logic                   done_o,
  output logic [SampleWidth-1:0] code_o,
  output logic [SampleWidth-1:0] first_o,
  output logic [SampleRun-1:0]   width_o
);

  localparam int unsigned ClockWidth = $clog2(SampleClocks + SampleLag + TestFrames + 1);
  localparam int unsigned IndexWidth = SampleWidth + 1;
  localparam int unsigned Offset     = SampleLag - 1;

  typedef enum logic [1:0] {
    SearchIdle   = 2'd0,
    SearchRun    = 2'd1,
    SearchChoose = 2'd2,
    SearchVerify = 2'd3
  } state_e;

  state_e                   state_d, state_q;
  logic [ClockWidth-1:0]    clocks_d, clocks_q;
  logic [IndexWidth-1:0]    index_d, index_q;
  logic [SampleCodes-1:0]   passed_d, passed_q;
  logic [SampleWidth-1:0]   code_d, code_q;
  logic [SampleWidth-1:0]   first_d, first_q;
  logic [SampleRun-1:0]     width_d, width_q;
  logic                     done_d, done_q;

  ////////////////////////////////
  // Test of the code in flight //
  ////////////////////////////////

  // Frames of a code are counted SampleLag clocks after its command, which is
  // less than a period, so the test of one code overlaps the next command.
  logic [IndexWidth-1:0] test_index;
  logic [ClockWidth-1:0] test_clock;
  logic                  testing, all_pass;

  always_comb begin
    if (clocks_q >= ClockWidth'(Offset)) begin
      test_index = index_q;
      test_clock = clocks_q - ClockWidth'(Offset);
      testing    = (index_q < IndexWidth'(SampleCodes));
    end else begin
      test_index = index_q - 1'b1;
      test_clock = clocks_q + ClockWidth'(SampleClocks - Offset);
      testing    = (index_q != '0) && (index_q <= IndexWidth'(SampleCodes));
    end
  end

  assign all_pass = &(~lane_failed_i | ~used_i);

  /////////////////////////
  // Longest passing run //
  /////////////////////////

  logic [SampleRun-1:0]   run, best_width;
  logic [SampleWidth-1:0] run_first, best_first, centre;

  always_comb begin
    run        = '0;
    run_first  = '0;
    best_width = '0;
    best_first = '0;
    for (int unsigned code = 0; code < SampleCodes; code++) begin
      if (passed_q[code]) begin
        if (run == '0) begin
          run_first = SampleWidth'(code);
        end
        run = run + 1'b1;
        if (run > best_width) begin
          best_width = run;
          best_first = run_first;
        end
      end else begin
        run = '0;
      end
    end
    centre = (best_width == '0) ? SampleMid : best_first + SampleWidth'(best_width >> 1);
  end

  //////////////
  // Sequence //
  //////////////

  always_comb begin
    state_d  = state_q;
    clocks_d = clocks_q + 1'b1;
    index_d  = index_q;
    passed_d = passed_q;
    code_d   = code_q;
    first_d  = first_q;
    width_d  = width_q;
    done_d   = 1'b0;

    send_o      = 1'b0;
    send_code_o = index_q[SampleWidth-1:0];
    clear_o     = 1'b0;
    count_o     = 1'b0;

    case (state_q)
      SearchIdle: begin
        clocks_d = '0;
        if (start_i) begin
          state_d  = SearchRun;
          index_d  = '0;
          passed_d = '0;
          code_d   = SampleMid;
          first_d  = '0;
          width_d  = '0;
        end
      end

      SearchRun: begin
        send_o = (clocks_q == '0) && (index_q < IndexWidth'(SampleCodes));
        if (clocks_q == ClockWidth'(SampleClocks - 1)) begin
          clocks_d = '0;
          index_d  = index_q + 1'b1;
        end
        if (testing) begin
          clear_o = (test_clock == '0);
          count_o = (test_clock != '0) && (test_clock <= ClockWidth'(TestFrames));
          if (test_clock == ClockWidth'(TestFrames + 1)) begin
            passed_d[test_index[SampleWidth-1:0]] = all_pass;
            if (test_index == IndexWidth'(SampleCodes - 1)) begin
              state_d = SearchChoose;
            end
          end
        end
      end

      // The chosen code is tested once more, so the error counters end on it
      SearchChoose: begin
        send_o      = 1'b1;
        send_code_o = centre;
        code_d      = centre;
        first_d     = best_first;
        width_d     = best_width;
        clocks_d    = '0;
        state_d     = SearchVerify;
      end

      SearchVerify: begin
        clear_o = (clocks_q == ClockWidth'(SampleLag - 1));
        count_o = (clocks_q >= ClockWidth'(SampleLag)) && (clocks_q < ClockWidth'(SampleLag + TestFrames));
        if (clocks_q == ClockWidth'(SampleLag + TestFrames)) begin
          state_d = SearchIdle;
          done_d  = 1'b1;
        end
      end

      default: state_d = SearchIdle;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin : p_search
    if (!rst_ni) begin
      state_q  <= SearchIdle;
      clocks_q <= '0;
      index_q  <= '0;
      passed_q <= '0;
      code_q   <= SampleMid;
      first_q  <= '0;
      width_q  <= '0;
      done_q   <= 1'b0;
    end else begin
      state_q  <= state_d;
      clocks_q <= clocks_d;
      index_q  <= index_d;
      passed_q <= passed_d;
      code_q   <= code_d;
      first_q  <= first_d;
      width_q  <= width_d;
      done_q   <= done_d;
    end
  end

  assign busy_o  = (state_q != SearchIdle);
  assign done_o  = done_q;
  assign code_o  = code_q;
  assign first_o = first_q;
  assign width_o = width_q;

endmodule
