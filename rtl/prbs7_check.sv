// ==============================================================================
// prbs7_check.sv    Self-synchronising PRBS7 checker of one lane
// ==============================================================================

module prbs7_check
  import orpwaft_pkg::*;
(
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  valid_i,
  input  logic [WordWidth-1:0]  word_i,
  input  logic                  clear_i,
  input  logic                  count_i,
  output logic                  failed_o,
  output logic [ErrorWidth-1:0] errors_o
);

  logic [6:0]            history_d, history_q;
  logic [ErrorWidth-1:0] errors_d, errors_q;
  logic [3:0]            word_errors;
  logic [WordWidth-1:0]  mismatch;

  ////////////////////
  // Bit prediction //
  ////////////////////

  // A lane stuck at 0 predicts itself, so an all-zero history is an error too,
  // and so is a missing word while counting.
  assign mismatch = prbs7_mismatch(history_q, word_i);

  always_comb begin
    history_d   = history_q;
    word_errors = 4'd1;
    if (valid_i) begin
      history_d   = prbs7_history(word_i);
      word_errors = (history_q == '0) ? 4'd1 : 4'd0;
      for (int unsigned bit_index = 0; bit_index < WordWidth; bit_index++) begin
        word_errors += 4'(mismatch[bit_index]);
      end
    end
  end

  ////////////
  // Count  //
  ////////////

  always_comb begin
    errors_d = errors_q;
    if (clear_i) begin
      errors_d = '0;
    end else if (count_i) begin
      if (errors_q > ErrorWidth'('1) - ErrorWidth'(word_errors)) begin
        errors_d = '1;
      end else begin
        errors_d = errors_q + ErrorWidth'(word_errors);
      end
    end
  end

  assign errors_o = errors_q;
  assign failed_o = (errors_q != '0);

  always_ff @(posedge clk_i or negedge rst_ni) begin : p_check
    if (!rst_ni) begin
      history_q <= '0;
      errors_q  <= '0;
    end else begin
      history_q <= history_d;
      errors_q  <= errors_d;
    end
  end

endmodule
