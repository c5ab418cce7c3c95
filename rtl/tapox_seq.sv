module tapox_seq #(
  parameter int WAKE_CYCLES      = 64,
  parameter int PRE_CYCLES       = 3,
  parameter int SENSE_CYCLES     = 3,
  parameter int PULSE_CYCLES     = 250,
  parameter int DISCHARGE_CYCLES = 4
) (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        EN,
  input  logic        RD,
  input  logic [3:0]  A,
  input  logic        RANGE,
  input  logic        PGM,
  input  logic [7:0]  DIN,
  output logic [15:0] WL,
  output logic        PRE,
  output logic        CLE,
  output logic        STB,
  output logic        RANGE_Q,
  output logic        FGP,
  output logic [7:0]  PD,
  output logic [7:0]  INHB,
  output logic        BUSY,
  output logic        SETTLE
);

  localparam int LONGEST = WAKE_CYCLES > PULSE_CYCLES ? WAKE_CYCLES : PULSE_CYCLES;
  localparam int COUNT_BITS = $clog2(LONGEST + 1);

  if (WAKE_CYCLES < 1 || PRE_CYCLES < 1 || SENSE_CYCLES < 1 || PULSE_CYCLES < 1 ||
      DISCHARGE_CYCLES < 1 || PRE_CYCLES > LONGEST || SENSE_CYCLES > LONGEST ||
      DISCHARGE_CYCLES > LONGEST) begin : gen_bad_parameters
    $error("tapox_seq: every cycle count must be at least 1 and at most max(WAKE_CYCLES, PULSE_CYCLES)");
  end

  typedef enum logic [3:0] {
    SLEEP,
    WAKE,
    IDLE,
    PRECHARGE,
    SENSE,
    STROBE,
    RELEASE,
    PROGRAM_SELECT,
    INHIBIT,
    BIT_RELEASE,
    BIT_PULSE,
    BIT_RECOVER,
    PROGRAM_END,
    DISCHARGE
  } state_t;

  state_t                state;
  logic [COUNT_BITS-1:0] count;
  logic [7:0]            remaining;
  logic [1:0]            en_sync;
  logic                  awake;
  logic [7:0]            lowest;

  assign awake  = en_sync[1];
  assign lowest = remaining & (~remaining + 8'd1);

  // enable synchroniser
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)
      en_sync <= 2'b00;
    else
      en_sync <= {en_sync[0], EN};

  // state and outputs while in reset or while EN is low
  task automatic rest();
    state     <= SLEEP;
    count     <= '0;
    remaining <= '0;
    WL        <= '0;
    PRE       <= 1'b0;
    CLE       <= 1'b0;
    STB       <= 1'b0;
    RANGE_Q   <= 1'b0;
    FGP       <= 1'b0;
    PD        <= '1;
    INHB      <= '1;
    BUSY      <= 1'b1;
    SETTLE    <= 1'b1;
  endtask

  // Reset is released asynchronously. This is safe because the two edges after
  // release still see awake low, so every sequencer flop reloads its reset value.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      rest();
    else if (!awake)
      rest();
    else begin
      case (state)

        // wake-up delay
        SLEEP: begin
          state <= WAKE;
          count <= COUNT_BITS'(WAKE_CYCLES - 1);
        end
        WAKE:
          if (count == 0) begin
            state  <= IDLE;
            BUSY   <= 1'b0;
            SETTLE <= 1'b0;
          end else
            count <= count - 1'b1;

        // start of an access
        IDLE:
          if (RD) begin
            WL      <= 16'd1 << A;
            RANGE_Q <= RANGE;
            PD      <= '0;
            BUSY    <= 1'b1;
            if (PGM) begin
              state     <= PROGRAM_SELECT;
              remaining <= DIN;
            end else begin
              state <= PRECHARGE;
              PRE   <= 1'b1;
              count <= COUNT_BITS'(PRE_CYCLES - 1);
            end
          end

        // read
        PRECHARGE:
          if (count == 0) begin
            state <= SENSE;
            PRE   <= 1'b0;
            CLE   <= 1'b1;
            count <= COUNT_BITS'(SENSE_CYCLES - 1);
          end else
            count <= count - 1'b1;
        SENSE:
          if (count == 0) begin
            state <= STROBE;
            STB   <= 1'b1;
          end else
            count <= count - 1'b1;
        STROBE: begin
          state <= RELEASE;
          STB   <= 1'b0;
          CLE   <= 1'b0;
          WL    <= '0;
          PD    <= '1;
        end
        RELEASE: begin
          state <= IDLE;
          BUSY  <= 1'b0;
        end

        // program: the pulled-down bitline is switched break-before-make
        // against its inhibit, and only one bit is pulled down at a time
        // PRE drives the clamp drains through the precharge followers while programming,
        // so a breakdown step on a pulled-down bitline cannot pull one below VSS
        PROGRAM_SELECT: begin
          state <= INHIBIT;
          FGP   <= 1'b1;
          PRE   <= 1'b1;
          INHB  <= '0;
        end
        INHIBIT, BIT_RECOVER:
          if (remaining != 0) begin
            state     <= BIT_RELEASE;
            remaining <= remaining & ~lowest;
            INHB      <= lowest;
          end else begin
            state <= PROGRAM_END;
            WL    <= '0;
            FGP   <= 1'b0;
            PRE   <= 1'b0;
            INHB  <= '1;
          end
        BIT_RELEASE: begin
          state <= BIT_PULSE;
          PD    <= INHB;
          count <= COUNT_BITS'(PULSE_CYCLES - 1);
        end
        BIT_PULSE:
          if (count == 0) begin
            state <= BIT_RECOVER;
            PD    <= '0;
          end else
            count <= count - 1'b1;

        // bitline discharge after programming
        // The word line and fuse gate are released a cycle before the pull-downs
        // close, so a virgin cell never sees the fuse gate high over a grounded bitline.
        PROGRAM_END: begin
          state <= DISCHARGE;
          PD    <= '1;
          count <= COUNT_BITS'(DISCHARGE_CYCLES - 1);
        end
        DISCHARGE:
          if (count == 0) begin
            state <= IDLE;
            BUSY  <= 1'b0;
          end else
            count <= count - 1'b1;

        // an unused state code leaves nothing driven, PRE included
        default:
          rest();
      endcase
    end
  end

endmodule
