// ==============================================================================
// orpwaft_pair.sv    Both die tops joined by the sideband, for cocotb
// ==============================================================================

module orpwaft_pair
  import orpwaft_pkg::*;
(
  input  logic                                tx_clk,
  input  logic                                rx_clk,
  input  logic                                tx_rst_n,
  input  logic                                rx_rst_n,

  // Transmit die
  input  logic [DataLanes-1:0][WordWidth-1:0] tx_data,
  output logic [Lanes-1:0][WordWidth-1:0]     tx_d,
  output logic                                tx_frame_en,
  output logic [SampleWidth-1:0]              tx_phase,
  output logic                                tx_bias_en,
  output logic [CodeWidth-1:0]                tx_code,
  output logic                                tx_ring_en,
  input  logic                                tx_ring,

  // Receive die
  input  logic                                write,
  input  logic [AddrWidth-1:0]                address,
  input  logic [DataWidth-1:0]                write_data,
  output logic [DataWidth-1:0]                read_data,
  input  logic [Lanes-1:0][WordWidth-1:0]     rx_q,
  input  logic [Lanes-1:0]                    rx_strobe,
  output logic                                rx_des_rst,
  output logic                                rx_bias_en,
  output logic [CodeWidth-1:0]                rx_code,
  output logic                                rx_ring_en,
  input  logic                                rx_ring,
  output logic [DataLanes-1:0][WordWidth-1:0] rx_data,
  output logic                                rx_data_valid,
  output logic                                rx_done,
  output logic                                rx_trained
);

  logic [CommandWidth-1:0] command;
  logic [ReportWidth-1:0]  report;

  orpwaft_tx_top u_tx (
    .clk_i      (tx_clk),
    .rst_ni     (tx_rst_n),
    .command_i  (command),
    .report_o   (report),
    .data_i     (tx_data),
    .d_o        (tx_d),
    .frame_en_o (tx_frame_en),
    .phase_o    (tx_phase),
    .bias_en_o  (tx_bias_en),
    .code_o     (tx_code),
    .ring_en_o  (tx_ring_en),
    .ring_i     (tx_ring)
  );

  orpwaft_rx_top u_rx (
    .clk_i        (rx_clk),
    .rst_ni       (rx_rst_n),
    .write_i      (write),
    .address_i    (address),
    .write_data_i (write_data),
    .read_data_o  (read_data),
    .command_o    (command),
    .report_i     (report),
    .q_i          (rx_q),
    .strobe_i     (rx_strobe),
    .des_rst_o    (rx_des_rst),
    .bias_en_o    (rx_bias_en),
    .code_o       (rx_code),
    .ring_en_o    (rx_ring_en),
    .ring_i       (rx_ring),
    .data_o       (rx_data),
    .data_valid_o (rx_data_valid),
    .done_o       (rx_done),
    .trained_o    (rx_trained)
  );

endmodule
