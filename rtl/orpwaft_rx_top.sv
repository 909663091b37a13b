// ==============================================================================
// orpwaft_rx_top.sv    Logic of the receive die
// ==============================================================================

module orpwaft_rx_top
  import orpwaft_pkg::*;
(
  input  logic                                clk_i,
  input  logic                                rst_ni,

  // Register bus
  input  logic                                write_i,
  input  logic [AddrWidth-1:0]                address_i,
  input  logic [DataWidth-1:0]                write_data_i,
  output logic [DataWidth-1:0]                read_data_o,

  // Sideband
  output logic [CommandWidth-1:0]             command_o,
  input  logic [ReportWidth-1:0]              report_i,

  // Deserialisers, bias and ring
  input  logic [Lanes-1:0][WordWidth-1:0]     q_i,
  input  logic [Lanes-1:0]                    strobe_i,
  output logic                                des_rst_o,
  output logic                                bias_en_o,
  output logic [CodeWidth-1:0]                code_o,
  output logic                                ring_en_o,
  input  logic                                ring_i,

  // Payload and status
  output logic [DataLanes-1:0][WordWidth-1:0] data_o,
  output logic                                data_valid_o,
  output logic                                done_o,
  output logic                                trained_o
);

  ////////////////
  // Registers  //
  ////////////////

  logic                              start, retrim;
  logic [Limits-1:0][TimerWidth-1:0] limits;
  logic [TimerWidth-1:0]             retrim_gap;
  logic [CountWidth-1:0]             tx_target, rx_target, tolerance;
  logic [SweepWidth:0]               min_window;

  phase_e                  phase, timeout_phase;
  logic                    repaired, unrepairable, cal_fail, timeout;
  logic [LaneWidth-1:0]    failed_lane;
  logic [Lanes-1:0]        failed_mask;
  logic [CodeWidth-1:0]    tx_code, ring_code;
  logic [CountWidth-1:0]   tx_count, rx_count;
  logic [AttemptWidth-1:0] attempts;
  logic                    slip, tx_limit, rx_limit, spare_failed;
  logic [LaneWidth-1:0]    slip_lane;
  logic [SampleWidth-1:0]  sample_code;
  logic [SampleRun-1:0]    sample_slow, sample_fast;
  logic [CodeWidth-1:0]    window_first;
  logic [SweepWidth:0]     window_width;
  logic [PassWidth-1:0]    window_level;

  logic [Lanes-1:0][ErrorWidth-1:0] errors;

  regs u_regs (
    .clk_i,
    .rst_ni,
    .write_i,
    .address_i,
    .write_data_i,
    .read_data_o,
    .start_o         (start),
    .retrim_o        (retrim),
    .limits_o        (limits),
    .retrim_gap_o    (retrim_gap),
    .tx_target_o     (tx_target),
    .rx_target_o     (rx_target),
    .tolerance_o     (tolerance),
    .min_window_o    (min_window),
    .phase_i         (phase),
    .done_i          (done_o),
    .trained_i       (trained_o),
    .repaired_i      (repaired),
    .unrepairable_i  (unrepairable),
    .cal_fail_i      (cal_fail),
    .timeout_i       (timeout),
    .timeout_phase_i (timeout_phase),
    .tx_code_i       (tx_code),
    .ring_code_i     (ring_code),
    .rx_code_i       (code_o),
    .window_first_i  (window_first),
    .window_width_i  (window_width),
    .window_level_i  (window_level),
    .failed_lane_i   (failed_lane),
    .failed_mask_i   (failed_mask),
    .tx_count_i      (tx_count),
    .rx_count_i      (rx_count),
    .attempts_i      (attempts),
    .slip_i          (slip),
    .slip_lane_i     (slip_lane),
    .tx_limit_i      (tx_limit),
    .rx_limit_i      (rx_limit),
    .spare_failed_i  (spare_failed),
    .sample_code_i   (sample_code),
    .sample_slow_i   (sample_slow),
    .sample_fast_i   (sample_fast),
    .errors_i        (errors)
  );

  ////////////////
  // Ring trim  //
  ////////////////

  logic                  ring_abort, ring_search, ring_check, ring_measure, ring_load, ring_done;
  logic [CountWidth-1:0] ring_target, ring_count;
  logic [CodeWidth-1:0]  ring_code_now, sweep_code;

  trim_ring u_trim_ring (
    .clk_i,
    .rst_ni,
    .ring_i,
    .abort_i     (ring_abort),
    .search_i    (ring_search),
    .check_i     (ring_check),
    .measure_i   (ring_measure),
    .load_i      (ring_load),
    .load_code_i (sweep_code),
    .target_i    (ring_target),
    .tolerance_i (tolerance),
    .ring_en_o,
    .code_o      (ring_code_now),
    .busy_o      (),
    .done_o      (ring_done),
    .count_o     (ring_count)
  );

  ///////////////////
  // Receive sweep //
  ///////////////////

  logic             sweep_start, sweep_hold, sweep_clear, sweep_count, sweep_done, none_pass;
  logic [Lanes-1:0] lane_failed, sweep_failed;

  trim_rx u_trim_rx (
    .clk_i,
    .rst_ni,
    .start_i       (sweep_start),
    .ring_code_i   (ring_code),
    .min_window_i  (min_window),
    .lane_failed_i (lane_failed),
    .code_o        (sweep_code),
    .hold_o        (sweep_hold),
    .clear_o       (sweep_clear),
    .count_o       (sweep_count),
    .busy_o        (),
    .done_o        (sweep_done),
    .none_pass_o   (none_pass),
    .failed_o      (sweep_failed),
    .first_o       (window_first),
    .width_o       (window_width),
    .level_o       (window_level)
  );

  ///////////////////////////
  // Sampling phase search //
  ///////////////////////////

  logic                   sample_start, sample_send, sample_hold, sample_clear, sample_count, sample_done;
  logic [SampleWidth-1:0] sample_send_code;
  logic [CodeWidth-1:0]   sample_rx_code;
  logic [Lanes-1:0]       used;

  sample_search u_sample_search (
    .clk_i,
    .rst_ni,
    .start_i       (sample_start),
    .ring_code_i   (ring_code_now),
    .used_i        (used),
    .lane_failed_i (lane_failed),
    .send_o        (sample_send),
    .send_code_o   (sample_send_code),
    .rx_code_o     (sample_rx_code),
    .hold_o        (sample_hold),
    .clear_o       (sample_clear),
    .count_o       (sample_count),
    .busy_o        (),
    .done_o        (sample_done),
    .code_o        (sample_code),
    .slow_edge_o   (sample_slow),
    .fast_edge_o   (sample_fast)
  );

  ////////////////
  // Sequencer  //
  ////////////////

  command_t             command;
  report_t              report;
  logic                 align_hold, first_word, marker_ok;
  logic                 slip_found;
  logic [LaneWidth-1:0] slip_found_lane;

  assign report = report_t'(report_i);

  train_seq u_train_seq (
    .clk_i,
    .rst_ni,
    .start_i         (start),
    .retrim_i        (retrim),
    .limits_i        (limits),
    .retrim_gap_i    (retrim_gap),
    .tx_target_i     (tx_target),
    .rx_target_i     (rx_target),
    .tolerance_i     (tolerance),
    .ring_abort_o    (ring_abort),
    .ring_search_o   (ring_search),
    .ring_check_o    (ring_check),
    .ring_measure_o  (ring_measure),
    .ring_load_o     (ring_load),
    .ring_target_o   (ring_target),
    .ring_done_i     (ring_done),
    .ring_code_i     (ring_code_now),
    .ring_count_i    (ring_count),
    .sweep_start_o   (sweep_start),
    .sweep_done_i    (sweep_done),
    .none_pass_i     (none_pass),
    .sweep_failed_i  (sweep_failed),
    .sweep_code_i    (sweep_code),
    .window_first_i  (window_first),
    .window_width_i  (window_width),
    .sample_start_o  (sample_start),
    .sample_send_i   (sample_send),
    .sample_code_i   (sample_send_code),
    .sample_done_i   (sample_done),
    .sample_rx_code_i (sample_rx_code),
    .slip_i          (slip_found),
    .slip_lane_i     (slip_found_lane),
    .command_o       (command),
    .report_i        (report),
    .hold_o          (align_hold),
    .first_word_i    (first_word),
    .marker_ok_i     (marker_ok),
    .bias_en_o,
    .rx_code_o       (code_o),
    .phase_o         (phase),
    .done_o,
    .trained_o,
    .repaired_o      (repaired),
    .unrepairable_o  (unrepairable),
    .cal_fail_o      (cal_fail),
    .timeout_o       (timeout),
    .timeout_phase_o (timeout_phase),
    .failed_lane_o   (failed_lane),
    .failed_mask_o   (failed_mask),
    .tx_code_o       (tx_code),
    .tx_count_o      (tx_count),
    .ring_code_o     (ring_code),
    .rx_count_o      (rx_count),
    .attempts_o      (attempts),
    .slip_o          (slip),
    .slip_lane_o     (slip_lane),
    .tx_limit_o      (tx_limit),
    .rx_limit_o      (rx_limit),
    .spare_failed_o  (spare_failed)
  );

  sideband #(
    .Width (CommandWidth)
  ) u_sideband (
    .clk_i,
    .rst_ni,
    .data_i (command),
    .data_o (command_o)
  );

  //////////////////////////
  // Hold and read start  //
  //////////////////////////

  // One read pointer serves every lane, started by the first lane in use that
  // is written, so every lane reads the frame that its first strobe brought at
  // the same clock. A failed lane may strobe without frames and never starts it.
  logic                    hold_d, hold_q;
  logic                    reading_d, reading_q;
  logic [PointerWidth-1:0] read_pointer_d, read_pointer_q;
  logic                    valid_d, valid_q;
  logic                    was_valid_d, was_valid_q;
  logic [Lanes-1:0]        written;
  logic                    reading;

  assign hold_d         = sweep_hold | sample_hold | align_hold;
  assign reading        = reading_q | (|(written & used));
  assign reading_d      = reading & ~hold_q;
  assign read_pointer_d = (hold_q || !reading) ? '0 : read_pointer_q + 1'b1;
  assign valid_d        = reading & ~hold_q;
  assign was_valid_d    = valid_q & ~hold_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin : p_read
    if (!rst_ni) begin
      hold_q         <= 1'b0;
      reading_q      <= 1'b0;
      read_pointer_q <= '0;
      valid_q        <= 1'b0;
      was_valid_q    <= 1'b0;
    end else begin
      hold_q         <= hold_d;
      reading_q      <= reading_d;
      read_pointer_q <= read_pointer_d;
      valid_q        <= valid_d;
      was_valid_q    <= was_valid_d;
    end
  end

  assign des_rst_o  = hold_q;
  assign first_word = valid_q & ~was_valid_q;

  /////////////////////////////
  // Retimers and checkers   //
  /////////////////////////////

  logic [Lanes-1:0][WordWidth-1:0]    words;
  logic [Lanes-1:0][PointerWidth-1:0] write_pointers;
  logic [Lanes-1:0]                   marked;
  logic                               check_clear, check_count;

  assign check_clear = sweep_clear | sample_clear;
  assign check_count = sweep_count | sample_count;

  for (genvar lane = 0; lane < Lanes; lane++) begin : gen_lane
    retimer u_retimer (
      .clk_i,
      .rst_ni,
      .hold_i          (hold_q),
      .strobe_i        (strobe_i[lane]),
      .q_i             (q_i[lane]),
      .read_pointer_i  (read_pointer_q),
      .written_o       (written[lane]),
      .write_pointer_o (write_pointers[lane]),
      .word_o          (words[lane])
    );

    prbs7_check u_prbs7_check (
      .clk_i,
      .rst_ni,
      .valid_i  (valid_q),
      .word_i   (words[lane]),
      .clear_i  (check_clear),
      .count_i  (check_count),
      .failed_o (lane_failed[lane]),
      .errors_o (errors[lane])
    );

    // Lanes that carry data: all but the failed one, the spare only in repair
    assign used[lane]   = repaired ? (LaneWidth'(lane) != failed_lane) : (lane != SpareLane);
    assign marked[lane] = (words[lane] == MarkerWord) | ~used[lane];
  end

  assign marker_ok = &marked;

  ///////////////////
  // Slip detector //
  ///////////////////

  slip_detect u_slip_detect (
    .clk_i,
    .rst_ni,
    .enable_i         (trained_o),
    .used_i           (used),
    .write_pointers_i (write_pointers),
    .read_pointer_i   (read_pointer_q),
    .slip_o           (slip_found),
    .lane_o           (slip_found_lane)
  );

  //////////////
  // Payload  //
  //////////////

  lane_repair u_lane_repair (
    .repair_i   (repaired),
    .failed_i   (failed_lane),
    .logical_i  ('0),
    .physical_o (),
    .physical_i (words),
    .logical_o  (data_o)
  );

  assign data_valid_o = trained_o & valid_q;

endmodule
