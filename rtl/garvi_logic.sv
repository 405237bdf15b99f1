// d_cosim wrapper. The port list is one input and one output vector, because
// vlnggen reorders ports. The first node of each vector in the d_cosim
// instance is the most significant bit.
module garvi_logic (
  input  logic [5:0]  inputs,
  output logic [16:0] outputs
);

  logic       clk, rstn, start, started, done, fastclk;
  logic       arm, clear, overflow, orphan, launched;
  logic [7:0] count, code;
  logic       valid, overflow_flag, timeout_flag, orphan_flag;
  logic [2:0] busy_count;

  assign {clk, rstn, start, started, done, fastclk} = inputs;

  johnson_counter counter (
    .fastclk,
    .clear,
    .started,
    .count,
    .overflow,
    .orphan,
    .launched
  );

  conversion_ctrl control (
    .clk,
    .rstn,
    .start,
    .started,
    .done,
    .count,
    .overflow,
    .orphan,
    .launched,
    .arm,
    .clear,
    .code,
    .valid,
    .overflow_flag,
    .timeout_flag,
    .orphan_flag,
    .busy_count
  );

  assign outputs = {arm, clear, valid, overflow_flag, timeout_flag, orphan_flag, busy_count, code};

endmodule
