// ==============================================================================
// orpwaft_pkg.sv    Shared constants and types of the orpwaft logic
// ==============================================================================

package orpwaft_pkg;

  ////////////////////
  // Lanes and words //
  ////////////////////

  parameter int unsigned DataLanes = 16;
  parameter int unsigned Lanes     = DataLanes + 1;
  parameter int unsigned SpareLane = DataLanes;
  parameter int unsigned LaneWidth = $clog2(Lanes);
  parameter int unsigned WordWidth = 8;

  parameter logic [WordWidth-1:0] MarkerWord = 8'hB4;

  ////////////
  // Codes  //
  ////////////

  parameter int unsigned CodeWidth = 6;
  parameter logic [CodeWidth-1:0] CodeMax  = '1;
  parameter logic [CodeWidth-1:0] CodeHalf = 1 << (CodeWidth - 1);

  // Fine sampling phase, the pilot's launch delay on the transmit die
  parameter int unsigned SampleWidth = 4;
  parameter int unsigned SampleCodes = 1 << SampleWidth;
  parameter logic [SampleWidth-1:0] SampleMid = SampleWidth'(SampleCodes / 2);

  ////////////////
  // Ring trim  //
  ////////////////

  // A ring edge comes about once a word clock, so counts over FineClocks reach
  // FineClocks near the target and 1.8 times that at the fastest code.
  parameter int unsigned CountWidth      = 12;
  parameter int unsigned SettleClocks    = 16;
  parameter int unsigned CoarseClocks    = 128;
  parameter int unsigned FineClocks      = 512;
  parameter int unsigned CoarseShift     = $clog2(FineClocks / CoarseClocks);
  parameter int unsigned CoarseDecisions = 4;
  parameter int unsigned WindowWidth     = $clog2(FineClocks);
  parameter int unsigned StepWidth       = 3;

  /////////////
  // Sweep   //
  /////////////

  parameter int unsigned SweepReach   = 8;
  parameter int unsigned SweepCodes   = 2 * SweepReach + 1;
  parameter int unsigned SweepWidth   = $clog2(SweepCodes);
  // The sweep slides to keep its 17 codes distinct inside 0 to 63
  parameter logic [CodeWidth-1:0] SweepLast = CodeMax - CodeWidth'(SweepCodes - 1);
  parameter int unsigned TestFrames   = 16;
  parameter int unsigned HoldClocks   = 4;
  parameter int unsigned PassWidth    = $clog2(Lanes + 1);
  // Window levels tried below the best one before the best is kept (S4)
  parameter int unsigned DropLimit    = 2;

  ///////////////
  // Training  //
  ///////////////

  parameter int unsigned BiasSettleClocks = 64;
  parameter int unsigned SidebandDelay    = 8;
  // Lines go idle one sideband trip after the command; the wait holds a second
  // trip and four clocks for the last frame in flight
  parameter int unsigned IdleClocks       = 2 * SidebandDelay + 4;
  // Frames reach the receive die within two sideband trips of a mode command
  parameter int unsigned StartClocks      = 2 * SidebandDelay;
  parameter int unsigned RetimerDepth     = 4;
  parameter int unsigned PointerWidth     = $clog2(RetimerDepth);
  parameter int unsigned ErrorWidth       = 16;
  parameter int unsigned TimerWidth       = 16;
  parameter int unsigned AttemptWidth     = 4;

  //////////////////////////
  // Sampling phase search //
  //////////////////////////

  // A phase code's frames are counted from SampleLag clocks after its command.
  // Its first frame reaches the checkers 14 clocks after the command (a
  // sideband trip, the launch and the retimer), so the count leaves three
  // words of guard before it.
  parameter int unsigned SampleLag    = 18;
  // The search finds the window's edges this many receive codes either side of
  // the ring code: a code moves the mean sampling point about 6 ps, so four
  // codes bring each edge of a window about 100 ps wide into the phase range
  parameter int unsigned SampleReach  = 4;
  parameter int unsigned SampleRun    = $clog2(SampleCodes + 1);

  ///////////////////
  // Slip detector //
  ///////////////////

  // A distance must differ for this many clocks in a row before it counts as
  // a slip, so a strobe that lands near a clock edge does not trip it
  parameter int unsigned SlipClocks = 4;

  typedef enum logic [3:0] {
    PhaseIdle     = 4'd0,
    PhaseBias     = 4'd1,
    PhaseTrim     = 4'd2,
    PhaseSweep    = 4'd3,
    PhaseClassify = 4'd4,
    PhaseAlign    = 4'd5,
    PhaseMission  = 4'd6,
    PhaseFailed   = 4'd7,
    PhaseSample   = 4'd8
  } phase_e;

  // Time-out limits, one a phase with a limit
  typedef enum logic [2:0] {
    LimitBias     = 3'd0,
    LimitTrim     = 3'd1,
    LimitSweep    = 3'd2,
    LimitClassify = 3'd3,
    LimitAlign    = 3'd4,
    LimitRetrim   = 3'd5,
    LimitSample   = 3'd6
  } limit_e;

  parameter int unsigned Limits = 7;

  //////////////
  // Sideband //
  //////////////

  typedef enum logic [3:0] {
    CmdNone      = 4'd0,
    CmdBias      = 4'd1,
    CmdTarget    = 4'd2,
    CmdTolerance = 4'd3,
    CmdTrim      = 4'd4,
    CmdCheck     = 4'd5,
    CmdMode      = 4'd6,
    CmdMap       = 4'd7,
    CmdAbort     = 4'd8,
    CmdSample    = 4'd9
  } command_e;

  typedef enum logic [1:0] {
    ModeIdle    = 2'd0,
    ModePrbs    = 2'd1,
    ModeMission = 2'd2
  } mode_e;

  typedef struct packed {
    logic                  valid;
    command_e              command;
    logic [CountWidth-1:0] payload;
  } command_t;

  typedef struct packed {
    logic                  valid;
    logic [CodeWidth-1:0]  code;
    logic [CountWidth-1:0] count;
  } report_t;

  parameter int unsigned CommandWidth = $bits(command_t);
  parameter int unsigned ReportWidth  = $bits(report_t);

  ///////////////
  // Registers //
  ///////////////

  parameter int unsigned AddrWidth = 6;
  parameter int unsigned DataWidth = 16;

  typedef enum logic [AddrWidth-1:0] {
    AddrControl       = 6'h00,
    AddrStatus        = 6'h01,
    AddrTxCode        = 6'h02,
    AddrRxRingCode    = 6'h03,
    AddrRxCode        = 6'h04,
    AddrWindowFirst   = 6'h05,
    AddrWindowWidth   = 6'h06,
    AddrLaneMap       = 6'h07,
    AddrFailedLow     = 6'h08,
    AddrFailedHigh    = 6'h09,
    AddrTxRingCount   = 6'h0A,
    AddrRxRingCount   = 6'h0B,
    AddrAlignAttempts = 6'h0C,
    AddrAlerts        = 6'h0D,
    AddrSample        = 6'h0E,
    AddrErrorCount    = 6'h10,
    AddrLimit         = 6'h28,
    AddrTxTarget      = 6'h30,
    AddrRxTarget      = 6'h31,
    AddrTolerance     = 6'h32,
    AddrMinWindow     = 6'h33,
    AddrRetrimGap     = 6'h34
  } address_e;

  // Reset values
  // Ring edges over FineClocks for a half period of ten 125 ps units plus the
  // typical loop residual of 9.9 ps (tt 25 C, against a unit's delay on a one-UI
  // train of data), so that the ring trim takes the residual out
  parameter logic [CountWidth-1:0] DefaultTarget    = 12'd508;
  parameter logic [CountWidth-1:0] DefaultTolerance = 5;
  // A receive code step moves D7's sampling point by about 10 ps, so four codes
  // of common window hold about 0.3 UI of margin
  parameter logic [SweepWidth:0]   DefaultMinWindow = 4;
  parameter logic [TimerWidth-1:0] DefaultRetrimGap = 16'd4096;

  ///////////////
  // Functions //
  ///////////////

  function automatic logic [TimerWidth-1:0] default_limit(int unsigned limit);
    case (limit)
      LimitBias:     default_limit = 16'd128;
      LimitTrim:     default_limit = 16'd3072;
      LimitSweep:    default_limit = 16'd1024;
      LimitClassify: default_limit = 16'd256;
      LimitAlign:    default_limit = 16'd512;
      LimitSample:   default_limit = 16'd512;
      default:       default_limit = 16'd1024;
    endcase
  endfunction

  function automatic logic [PassWidth-1:0] count_ones(logic [Lanes-1:0] lanes);
    count_ones = '0;
    for (int unsigned lane = 0; lane < Lanes; lane++) begin
      count_ones += PassWidth'(lanes[lane]);
    end
  endfunction

  // history[0] is the latest bit, and x^7 + x^6 + 1 takes bits 6 and 7 back
  function automatic logic [WordWidth-1:0] prbs7_word(logic [6:0] history);
    logic [6:0] shifted;
    shifted = history;
    for (int unsigned bit_index = 0; bit_index < WordWidth; bit_index++) begin
      prbs7_word[bit_index] = shifted[5] ^ shifted[6];
      shifted               = {shifted[5:0], prbs7_word[bit_index]};
    end
  endfunction

  // A word is longer than the register, so the last seven bits replace it
  function automatic logic [6:0] prbs7_history(logic [WordWidth-1:0] word);
    for (int unsigned bit_index = 0; bit_index < 7; bit_index++) begin
      prbs7_history[bit_index] = word[WordWidth-1-bit_index];
    end
  endfunction

  // Each received bit against the two received bits that predict it
  function automatic logic [WordWidth-1:0] prbs7_mismatch(logic [6:0] history,
                                                          logic [WordWidth-1:0] word);
    logic [6:0] shifted;
    shifted = history;
    for (int unsigned bit_index = 0; bit_index < WordWidth; bit_index++) begin
      prbs7_mismatch[bit_index] = word[bit_index] ^ shifted[5] ^ shifted[6];
      shifted                   = {shifted[5:0], word[bit_index]};
    end
  endfunction

  function automatic logic [CountWidth-1:0] distance(logic [CountWidth-1:0] a,
                                                     logic [CountWidth-1:0] b);
    distance = (a > b) ? a - b : b - a;
  endfunction

  function automatic logic [CountWidth-1:0] gray_to_binary(logic [CountWidth-1:0] gray);
    gray_to_binary[CountWidth-1] = gray[CountWidth-1];
    for (int bit_index = CountWidth - 2; bit_index >= 0; bit_index--) begin
      gray_to_binary[bit_index] = gray_to_binary[bit_index+1] ^ gray[bit_index];
    end
  endfunction

endpackage
