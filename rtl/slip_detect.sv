// ==============================================================================
// slip_detect.sv    Write-to-read distance watch of every lane in use
// ==============================================================================

module slip_detect
  import orpwaft_pkg::*;
(
  input  logic                                 clk_i,
  input  logic                                 rst_ni,
  input  logic                                 enable_i,
  input  logic [Lanes-1:0]                     used_i,
  input  logic [Lanes-1:0][PointerWidth-1:0]   write_pointers_i,
  input  logic [PointerWidth-1:0]              read_pointer_i,
  output logic                                 slip_o,
  output logic [LaneWidth-1:0]                 lane_o
);

  localparam int unsigned ArmWidth = $clog2(SlipClocks + 1);

  logic [ArmWidth-1:0]                     arm_d, arm_q;
  logic [Lanes-1:0][PointerWidth-1:0]      reference_d, reference_q;
  logic [Lanes-1:0][SlipClocks-1:0]        history_d, history_q;
  logic [Lanes-1:0][PointerWidth-1:0]      distance;
  logic [Lanes-1:0]                        slipped;
  logic                                    armed;

  ////////////////
  // Distances  //
  ////////////////

  for (genvar lane = 0; lane < Lanes; lane++) begin : gen_distance
    assign distance[lane] = write_pointers_i[lane] - read_pointer_i;
    assign slipped[lane]  = &history_q[lane];
  end

  /////////////////////////
  // Reference and watch //
  /////////////////////////

  // The reference is taken a few clocks into mission mode, once every lane's
  // synchronised pointer has started to move.
  assign armed = (arm_q == ArmWidth'(SlipClocks));

  always_comb begin
    arm_d       = arm_q;
    reference_d = reference_q;
    history_d   = history_q;
    if (!enable_i) begin
      arm_d     = '0;
      history_d = '0;
    end else if (!armed) begin
      arm_d = arm_q + 1'b1;
      if (arm_q == ArmWidth'(SlipClocks - 1)) begin
        reference_d = distance;
      end
    end else begin
      for (int unsigned lane = 0; lane < Lanes; lane++) begin
        history_d[lane] = SlipClocks'({history_q[lane], used_i[lane] && (distance[lane] != reference_q[lane])});
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin : p_watch
    if (!rst_ni) begin
      arm_q       <= '0;
      reference_q <= '0;
      history_q   <= '0;
    end else begin
      arm_q       <= arm_d;
      reference_q <= reference_d;
      history_q   <= history_d;
    end
  end

  //////////////
  // Outputs  //
  //////////////

  always_comb begin
    lane_o = '0;
    for (int lane = Lanes - 1; lane >= 0; lane--) begin
      if (slipped[lane]) begin
        lane_o = LaneWidth'(lane);
      end
    end
  end

  assign slip_o = armed && (|slipped);

endmodule
