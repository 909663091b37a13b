// ==============================================================================
// orpwaft_tx_top.sv    Logic of the transmit die
// ==============================================================================

module orpwaft_tx_top
  import orpwaft_pkg::*;
(
  input  logic                                clk_i,
  input  logic                                rst_ni,

  // Sideband
  input  logic [CommandWidth-1:0]             command_i,
  output logic [ReportWidth-1:0]              report_o,

  // Payload
  input  logic [DataLanes-1:0][WordWidth-1:0] data_i,

  // Serialisers, bias and ring
  output logic [Lanes-1:0][WordWidth-1:0]     d_o,
  output logic                                frame_en_o,
  output logic [SampleWidth-1:0]              phase_o,
  output logic                                bias_en_o,
  output logic [CodeWidth-1:0]                code_o,
  output logic                                ring_en_o,
  input  logic                                ring_i
);

  command_t command;
  report_t  report;

  assign command = command_t'(command_i);

  ////////////////////////
  // Sideband commands  //
  ////////////////////////

  logic                   bias_en_d, bias_en_q;
  logic [CountWidth-1:0]  target_d, target_q;
  logic [CountWidth-1:0]  tolerance_d, tolerance_q;
  mode_e                  mode_d, mode_q;
  logic                   marker_d, marker_q;
  logic                   repair_d, repair_q;
  logic [LaneWidth-1:0]   failed_d, failed_q;
  logic [SampleWidth-1:0] phase_d, phase_q;

  always_comb begin
    bias_en_d   = bias_en_q;
    target_d    = target_q;
    tolerance_d = tolerance_q;
    mode_d      = mode_q;
    marker_d    = 1'b0;
    repair_d    = repair_q;
    failed_d    = failed_q;
    phase_d     = phase_q;
    if (command.valid) begin
      case (command.command)
        CmdBias:      bias_en_d   = command.payload[0];
        CmdTarget:    target_d    = command.payload;
        CmdTolerance: tolerance_d = command.payload;
        CmdMode: begin
          mode_d   = mode_e'(command.payload[1:0]);
          marker_d = 1'b1;
        end
        CmdMap: begin
          repair_d = command.payload[LaneWidth];
          failed_d = command.payload[LaneWidth-1:0];
        end
        CmdSample:    phase_d     = command.payload[SampleWidth-1:0];
        default: ;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin : p_commands
    if (!rst_ni) begin
      bias_en_q   <= 1'b0;
      target_q    <= DefaultTarget;
      tolerance_q <= DefaultTolerance;
      mode_q      <= ModeIdle;
      marker_q    <= 1'b0;
      repair_q    <= 1'b0;
      failed_q    <= '0;
      phase_q     <= SampleMid;
    end else begin
      bias_en_q   <= bias_en_d;
      target_q    <= target_d;
      tolerance_q <= tolerance_d;
      mode_q      <= mode_d;
      marker_q    <= marker_d;
      repair_q    <= repair_d;
      failed_q    <= failed_d;
      phase_q     <= phase_d;
    end
  end

  assign phase_o = phase_q;

  ////////////////
  // Ring trim  //
  ////////////////

  logic                  ring_abort, ring_search, ring_check, ring_done;
  logic [CountWidth-1:0] ring_count;

  assign ring_abort  = command.valid && (command.command == CmdAbort);
  assign ring_search = command.valid && (command.command == CmdTrim);
  assign ring_check  = command.valid && (command.command == CmdCheck);

  trim_ring u_trim_ring (
    .clk_i,
    .rst_ni,
    .ring_i,
    .abort_i     (ring_abort),
    .search_i    (ring_search),
    .check_i     (ring_check),
    .measure_i   (1'b0),
    .load_i      (1'b0),
    .load_code_i ('0),
    .target_i    (target_q),
    .tolerance_i (tolerance_q),
    .ring_en_o,
    .code_o,
    .busy_o      (),
    .done_o      (ring_done),
    .count_o     (ring_count)
  );

  assign report.valid = ring_done;
  assign report.code  = code_o;
  assign report.count = ring_count;

  sideband #(
    .Width (ReportWidth)
  ) u_sideband (
    .clk_i,
    .rst_ni,
    .data_i (report),
    .data_o (report_o)
  );

  /////////////////////
  // Frame contents  //
  /////////////////////

  logic [Lanes-1:0][WordWidth-1:0] prbs_words, mapped_words;
  logic [Lanes-1:0][WordWidth-1:0] words;
  logic                            prbs_en;

  assign prbs_en = (mode_q == ModePrbs);

  for (genvar lane = 0; lane < Lanes; lane++) begin : gen_prbs
    prbs7_gen #(
      .Seed (7'(lane + 1))
    ) u_prbs7_gen (
      .clk_i,
      .rst_ni,
      .restart_i (1'b0),
      .enable_i  (prbs_en),
      .word_o    (prbs_words[lane])
    );
  end

  lane_repair u_lane_repair (
    .repair_i   (repair_q),
    .failed_i   (failed_q),
    .logical_i  (data_i),
    .physical_o (mapped_words),
    .physical_i ('0),
    .logical_o  ()
  );

  // The first frame after a change of mode carries the marker on every lane
  always_comb begin
    case (mode_q)
      ModePrbs:    words = prbs_words;
      ModeMission: words = mapped_words;
      default:     words = '0;
    endcase
    if (marker_q && mode_q != ModeIdle) begin
      words = {Lanes{MarkerWord}};
    end
  end

  ///////////////////////////
  // Launch (falling edge) //
  ///////////////////////////

  // The serialiser loads while EN is low after the rising edge, so its data
  // changes half a word clock away from that window (S3).
  logic [Lanes-1:0][WordWidth-1:0] d_d, d_q;
  logic                            frame_en_d, frame_en_q;

  assign d_d        = words;
  assign frame_en_d = (mode_q != ModeIdle);

  always_ff @(negedge clk_i or negedge rst_ni) begin : p_launch
    if (!rst_ni) begin
      d_q        <= '0;
      frame_en_q <= 1'b0;
    end else begin
      d_q        <= d_d;
      frame_en_q <= frame_en_d;
    end
  end

  assign d_o        = d_q;
  assign frame_en_o = frame_en_q;
  assign bias_en_o  = bias_en_q;

endmodule
