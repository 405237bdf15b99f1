module conversion_ctrl (
  input  logic       clk,
  input  logic       rstn,
  input  logic       start,
  input  logic       started,
  input  logic       done,
  input  logic [7:0] count,
  input  logic       overflow,
  input  logic       orphan,
  input  logic       launched,
  output logic       arm,
  output logic       clear,
  output logic [7:0] code,
  output logic       valid,
  output logic       overflow_flag,
  output logic       timeout_flag,
  output logic       orphan_flag,
  output logic [2:0] busy_count
);

  // Reference cycles from reset release to the first arm. It must cover the
  // later DLL lock time plus a quarter, or the first hits see an unlocked LSB.
  localparam int LockCycles = 100;
  localparam int LockWidth = $clog2(LockCycles + 1);
  // Sixteen passages at the 1.84 ns loop period of the slow corner, launch and
  // synchronizer included, take up to 41 ns from START; the timeout must come later.
  localparam logic [3:0] TimeoutCycles = 4'd8;
  localparam logic [3:0] ClearCycles = 4'd2;

  typedef enum logic [1:0] {LOCK, IDLE, CONVERT, FLUSH} state_t;

  state_t     state;
  logic [1:0] reset_sync;
  logic       reset_n;
  logic [LockWidth-1:0] lock_count;
  logic       locked;
  logic       started_meta, done_meta, orphan_meta, overflow_meta, busy_meta, launched_meta;
  logic       started_sync, done_sync, orphan_sync, overflow_sync, busy_sync, launched_sync;
  logic       stop_lost, stray, finished, timed_out;
  logic       busy_toggle, busy_seen, busy_edge, busy_window;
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
  assign locked = lock_count == LockWidth'(LockCycles);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      lock_count <= '0;
    else if (!locked)
      lock_count <= lock_count + 1'b1;

  // synchronizers
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      {started_sync, started_meta} <= '0;
      {done_sync, done_meta}       <= '0;
      {orphan_sync, orphan_meta}   <= '0;
      {overflow_sync, overflow_meta} <= '0;
      {busy_sync, busy_meta}       <= '0;
      {launched_sync, launched_meta} <= '0;
    end else begin
      {started_sync, started_meta} <= {started_meta, started};
      {done_sync, done_meta}       <= {done_meta, done};
      {orphan_sync, orphan_meta}   <= {orphan_meta, orphan};
      {overflow_sync, overflow_meta} <= {overflow_meta, overflow};
      {busy_sync, busy_meta}       <= {busy_meta, busy_toggle};
      {launched_sync, launched_meta} <= {launched_meta, launched};
    end

  // START while busy
  // The core ignores a START while its capture latch holds one or while the
  // loops are flushed. Each such START flips a toggle, clocked by the edge
  // itself because a hit can be shorter than a clk period, and every change of
  // the synchronized toggle is counted, so STARTs a few cycles apart all count.
  assign busy_window = started | (state == FLUSH);

  always_ff @(posedge start or negedge reset_n)
    if (!reset_n)
      busy_toggle <= 1'b0;
    else if (busy_window)
      busy_toggle <= ~busy_toggle;

  assign busy_edge = busy_sync ^ busy_seen;

  // clock gate
  // The gated clock also runs through reset and the lock wait. With it stopped
  // there, a two-state simulator never applies the asynchronous reset, and clear
  // stays low while the DLLs lock.
  assign enable = state != IDLE || started_sync || done_sync || orphan_sync || overflow_sync || busy_edge;

  always_latch
    if (!clk)
      enable_latched = enable;

  assign gclk = clk & enable_latched;

  // START with no STOP
  // On the first clk edge in CONVERT, launched_sync holds a sample taken one
  // clk period after started was already high. A real STOP has launched the
  // fast loop long before that, so a loop not yet launched means the STOP was
  // lost. A later STOP would pair with the stale slow pulse, so done, overflow
  // and orphan are then ignored until the timeout.
  assign stop_lost = state == CONVERT && timer == 4'd0 && !launched_sync;
  assign finished  = !stray && !stop_lost && (orphan_sync || done_sync || overflow_sync);
  assign timed_out = state == CONVERT && timer == TimeoutCycles - 4'd1;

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
      stray         <= 1'b0;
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
          if (finished || timed_out) begin
            state <= FLUSH;
            arm   <= 1'b0;
            clear <= 1'b1;
            timer <= '0;
            stray <= 1'b0;
            if (!finished)
              timeout_flag <= 1'b1;
            else if (orphan_sync)
              orphan_flag <= 1'b1;
            else if (done_sync || overflow_sync) begin
              code          <= count;
              valid         <= ~overflow;
              overflow_flag <= overflow;
            end
          end else if (state == CONVERT) begin
            timer <= timer + 4'd1;
            if (stop_lost)
              stray <= 1'b1;
          end else if (started_sync) begin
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
      busy_seen  <= 1'b0;
      busy_count <= '0;
    end else begin
      busy_seen <= busy_sync;
      if (busy_edge && busy_count != 3'd7)
        busy_count <= busy_count + 3'd1;
    end

endmodule
