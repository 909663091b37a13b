// ==============================================================================
// retimer.sv    Register set from the strobe into the word clock
// ==============================================================================

module retimer
  import orpwaft_pkg::*;
(
  input  logic                    clk_i,
  input  logic                    rst_ni,
  input  logic                    hold_i,
  input  logic                    strobe_i,
  input  logic [WordWidth-1:0]    q_i,
  input  logic [PointerWidth-1:0] read_pointer_i,
  output logic                    written_o,
  output logic [PointerWidth-1:0] write_pointer_o,
  output logic [WordWidth-1:0]    word_o
);

  logic                                   write_rst_n;
  logic [PointerWidth-1:0]                write_pointer_d, write_pointer_q;
  logic [PointerWidth-1:0]                write_gray_d, write_gray_q;
  logic [RetimerDepth-1:0][WordWidth-1:0] entries_d, entries_q;
  logic                                   written_q;
  logic [1:0]                             written_sync_d, written_sync_q;
  logic [1:0][PointerWidth-1:0]           gray_sync_d, gray_sync_q;
  logic [WordWidth-1:0]                   word_d, word_q;

  /////////////////
  // Write side  //
  /////////////////

  // hold_i is a register output, so it can reset the strobe side directly. It is
  // only raised while no strobe comes (deserialiser in reset or lines idle).
  assign write_rst_n = rst_ni & ~hold_i;

  always_comb begin
    entries_d                  = entries_q;
    entries_d[write_pointer_q] = q_i;
    write_pointer_d            = write_pointer_q + 1'b1;
    write_gray_d               = write_pointer_d ^ (write_pointer_d >> 1);
  end

  always_ff @(posedge strobe_i or negedge write_rst_n) begin : p_write
    if (!write_rst_n) begin
      write_pointer_q <= '0;
      write_gray_q    <= '0;
      written_q       <= 1'b0;
      entries_q       <= '0;
    end else begin
      write_pointer_q <= write_pointer_d;
      write_gray_q    <= write_gray_d;
      written_q       <= 1'b1;
      entries_q       <= entries_d;
    end
  end

  ////////////////
  // Read side  //
  ////////////////

  // The write pointer crosses Gray-coded, so a sample taken as it moves is
  // either the old or the new pointer
  assign written_sync_d = hold_i ? 2'b00 : {written_sync_q[0], written_q};
  assign gray_sync_d    = hold_i ? '0 : {gray_sync_q[0], write_gray_q};
  assign word_d         = entries_q[read_pointer_i];

  always_ff @(posedge clk_i or negedge rst_ni) begin : p_read
    if (!rst_ni) begin
      written_sync_q <= '0;
      gray_sync_q    <= '0;
      word_q         <= '0;
    end else begin
      written_sync_q <= written_sync_d;
      gray_sync_q    <= gray_sync_d;
      word_q         <= word_d;
    end
  end

  assign write_pointer_o = PointerWidth'(gray_to_binary(CountWidth'(gray_sync_q[1])));
  assign written_o       = written_sync_q[1];
  assign word_o          = word_q;

endmodule
