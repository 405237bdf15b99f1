module conversion_ctrl (
  input  logic       clk,
  input  logic       rstn,
  input  logic       start,
  input  logic       started,
  input  logic       done,
  input  logic [7:0] count,
  input  logic       overflow,
  input  logic       orphan,
  output logic       arm,
  output logic       clear,
  output logic [7:0] code,
  output logic       valid,
  output logic       overflow_flag,
  output logic       timeout_flag,
  output logic       orphan_flag,
  output logic [2:0] busy_count
);

  localparam int LockCycles = 128;
  // Sixteen passages at the 1.84 ns loop period of the slow corner, launch and
  // synchronizer included, take up to 41 ns from START; the timeout must come later.
  localparam logic [3:0] TimeoutCycles = 4'd8;
  localparam logic [3:0] ClearCycles = 4'd2;

  typedef enum logic [1:0] {LOCK, IDLE, CONVERT, FLUSH} state_t;

  state_t     state;
  logic [1:0] reset_sync;
  logic       reset_n;
  logic [7:0] lock_count;
  logic       locked;
  logic       started_meta, done_meta, orphan_meta, overflow_meta, extra_meta;
  logic       started_sync, done_sync, orphan_sync, overflow_sync, extra_sync;
  logic       extra_start, extra_ack, extra_reset_n, busy_window;
  logic       enable, enable_latched, gclk;
  logic [3:0] timer;

  // reset release
  always_ff @(posedge clk or negedge rstn)
    if (!rstn)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // lock wait
  assign locked = lock_count == 8'(LockCycles);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      lock_count <= '0;
    else if (!locked)
      lock_count <= lock_count + 8'd1;

  // synchronizers
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      {started_sync, started_meta} <= '0;
      {done_sync, done_meta}       <= '0;
      {orphan_sync, orphan_meta}   <= '0;
      {overflow_sync, overflow_meta} <= '0;
      {extra_sync, extra_meta}     <= '0;
    end else begin
      {started_sync, started_meta} <= {started_meta, started};
      {done_sync, done_meta}       <= {done_meta, done};
      {orphan_sync, orphan_meta}   <= {orphan_meta, orphan};
      {overflow_sync, overflow_meta} <= {overflow_meta, overflow};
      {extra_sync, extra_meta}     <= {extra_meta, extra_start};
    end

  // START while busy
  // The core ignores a START edge while its capture latch holds the first one
  // or while the loops are flushed. The edge itself clocks this flag, because a
  // hit pulse can be shorter than a clk period.
  assign busy_window   = started | (state == FLUSH);
  assign extra_reset_n = reset_n & ~extra_ack;

  always_ff @(posedge start or negedge extra_reset_n)
    if (!extra_reset_n)
      extra_start <= 1'b0;
    else if (busy_window)
      extra_start <= 1'b1;

  // clock gate
  // The gated clock also runs through reset and the lock wait. With it stopped
  // there, a two-state simulator never applies the asynchronous reset, and clear
  // stays low while the DLLs lock.
  assign enable = state != IDLE || started_sync || done_sync || orphan_sync || overflow_sync || extra_sync || extra_ack;

  always_latch
    if (!clk)
      enable_latched = enable;

  assign gclk = clk & enable_latched;

  // conversion sequence
  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) begin
      state         <= LOCK;
      arm           <= 1'b0;
      clear         <= 1'b1;
      timer         <= '0;
      code          <= '0;
      valid         <= 1'b0;
      overflow_flag <= 1'b0;
      timeout_flag  <= 1'b0;
      orphan_flag   <= 1'b0;
    end else begin
      case (state)
        LOCK:
          if (locked) begin
            state <= IDLE;
            arm   <= 1'b1;
            clear <= 1'b0;
          end

        IDLE, CONVERT:
          // an overflow ends the conversion as done does, so that a long Tf never
          // reaches the timeout, which is kept for a START with no STOP
          if (orphan_sync || done_sync || overflow_sync || (state == CONVERT && timer == TimeoutCycles - 4'd1)) begin
            state <= FLUSH;
            arm   <= 1'b0;
            clear <= 1'b1;
            timer <= '0;
            if (orphan_sync)
              orphan_flag <= 1'b1;
            else if (done_sync || overflow_sync) begin
              code          <= count;
              valid         <= ~overflow;
              overflow_flag <= overflow;
            end else
              timeout_flag <= 1'b1;
          end else if (state == CONVERT)
            timer <= timer + 4'd1;
          else if (started_sync) begin
            state <= CONVERT;
            timer <= '0;
          end

        FLUSH:
          if (timer == ClearCycles - 4'd1) begin
            state         <= IDLE;
            arm           <= 1'b1;
            clear         <= 1'b0;
            valid         <= 1'b0;
            overflow_flag <= 1'b0;
            timeout_flag  <= 1'b0;
            orphan_flag   <= 1'b0;
          end else
            timer <= timer + 4'd1;

        default:
          state <= LOCK;
      endcase
    end

  // busy count, saturating
  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) begin
      extra_ack  <= 1'b0;
      busy_count <= '0;
    end else begin
      extra_ack <= extra_sync;
      if (extra_sync && !extra_ack && busy_count != 3'd7)
        busy_count <= busy_count + 3'd1;
    end

endmodule
