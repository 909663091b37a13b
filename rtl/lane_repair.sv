// ==============================================================================
// lane_repair.sv    Logical lanes onto physical lanes around a failed one
// ==============================================================================

module lane_repair
  import orpwaft_pkg::*;
(
  input  logic                                 repair_i,
  input  logic [LaneWidth-1:0]                 failed_i,
  input  logic [DataLanes-1:0][WordWidth-1:0]  logical_i,
  output logic [Lanes-1:0][WordWidth-1:0]      physical_o,
  input  logic [Lanes-1:0][WordWidth-1:0]      physical_i,
  output logic [DataLanes-1:0][WordWidth-1:0]  logical_o
);

  // Lanes above the failed one move up by one, the last onto the spare
  logic [Lanes-1:0] shifted;

  for (genvar lane = 0; lane < Lanes; lane++) begin : gen_shifted
    assign shifted[lane] = repair_i && (LaneWidth'(lane) >= failed_i);
  end

  ////////////////
  // Transmit   //
  ////////////////

  for (genvar lane = 0; lane < Lanes; lane++) begin : gen_transmit
    if (lane == 0) begin : gen_first
      assign physical_o[lane] = shifted[lane] ? '0 : logical_i[lane];
    end else if (lane == SpareLane) begin : gen_spare
      assign physical_o[lane] = (shifted[lane] && LaneWidth'(lane) != failed_i) ? logical_i[lane-1] : '0;
    end else begin : gen_middle
      assign physical_o[lane] = !shifted[lane]                      ? logical_i[lane]   :
                                (LaneWidth'(lane) == failed_i)      ? '0                :
                                                                      logical_i[lane-1];
    end
  end

  ///////////////
  // Receive   //
  ///////////////

  for (genvar lane = 0; lane < DataLanes; lane++) begin : gen_receive
    assign logical_o[lane] = shifted[lane] ? physical_i[lane+1] : physical_i[lane];
  end

endmodule
