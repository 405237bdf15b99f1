module johnson_counter (
  input  logic       fastclk,
  input  logic       clear,
  input  logic       started,
  output logic [7:0] count,
  output logic       overflow,
  output logic       orphan,
  output logic       launched
);

  logic last_stage_n;

  // eight-stage ring, 16 states
  always_ff @(posedge fastclk or posedge clear)
    if (clear)
      count <= '0;
    else
      count <= {count[6:0], ~count[7]};

  // The last stage's QN first rises at count 16, so the flop keeps D tied high
  // and is clocked by it. Codes 1 to 15 stay valid.
  assign last_stage_n = ~count[7];

  always_ff @(posedge last_stage_n or posedge clear)
    if (clear)
      overflow <= 1'b0;
    else
      overflow <= 1'b1;

  // The first stage rises on the first fastclk edge after clear. A fast loop
  // launched without a slow one (STOP captured, START ignored) finds started low.
  always_ff @(posedge count[0] or posedge clear)
    if (clear)
      orphan <= 1'b0;
    else if (!started)
      orphan <= 1'b1;

  // first fastclk edge since clear
  always_ff @(posedge count[0] or posedge clear)
    if (clear)
      launched <= 1'b0;
    else
      launched <= 1'b1;

endmodule
