// ==============================================================================
// prbs7_gen.sv    PRBS7 word source of one lane
// ==============================================================================

module prbs7_gen
  import orpwaft_pkg::*;
#(
  parameter logic [6:0] Seed = 7'h7F
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 restart_i,
  input  logic                 enable_i,
  output logic [WordWidth-1:0] word_o
);

  logic [6:0]           history_d, history_q;
  logic [WordWidth-1:0] word;

  assign word      = prbs7_word(history_q);
  assign history_d = restart_i ? Seed                            :
                     enable_i  ? prbs7_history(word) :
                                 history_q;

  assign word_o = word;

  always_ff @(posedge clk_i or negedge rst_ni) begin : p_history
    if (!rst_ni) begin
      history_q <= Seed;
    end else begin
      history_q <= history_d;
    end
  end

endmodule
