// ==============================================================================
// sideband.sv    Register path between the two dies
// ==============================================================================

module sideband
  import orpwaft_pkg::*;
#(
  parameter int unsigned Width = CommandWidth
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [Width-1:0] data_i,
  output logic [Width-1:0] data_o
);

  logic [SidebandDelay-1:0][Width-1:0] stages_d, stages_q;

  assign stages_d = {stages_q[SidebandDelay-2:0], data_i};
  assign data_o   = stages_q[SidebandDelay-1];

  always_ff @(posedge clk_i or negedge rst_ni) begin : p_stages
    if (!rst_ni) begin
      stages_q <= '0;
    end else begin
      stages_q <= stages_d;
    end
  end

endmodule
