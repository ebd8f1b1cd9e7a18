// Reset test that counts unknown output bits through reset, release and the first samples.
`timescale 1ns / 1ps

module vernier_encoder_reset_tb;

  localparam int RESET_CYCLES = 4;
  localparam int IDLE_CYCLES = 4;
  localparam int SETTLE_CYCLES = 4;
  localparam logic [15:0] WORD = 16'h00ff;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        sample;
  logic [15:0] therm;
  logic [4:0]  code;
  logic        valid;

  int checks = 0;
  int unknowns = 0;

  vernier_encoder dut (.*);

  always #5 clk = ~clk;

  // CHECK
  task automatic count_unknowns(string phase);
    int found = 0;
    for (int k = 0; k < 5; k++) found += $isunknown(code[k]);
    found += $isunknown(valid);
    checks++;
    unknowns += found;
    if (found > 0) $display("unknown %s: code %b valid %b", phase, code, valid);
  endtask

  task automatic cycles(int n, string phase);
    repeat (n) begin
      @(negedge clk);
      count_unknowns(phase);
    end
  endtask

  // STIMULUS
  // Reset falls 1 ns in, from X, so that it is an edge the registers see before the first clock edge.
  // sample and therm stay X until release, since reset must override them.
  initial begin
    rst_n = 1'bx;
    sample = 1'bx;
    therm = 'x;
    #1 rst_n = 1'b0;
    #1 count_unknowns("at reset");
    cycles(RESET_CYCLES, "in reset");

    rst_n = 1'b1;
    sample = 1'b0;
    cycles(IDLE_CYCLES, "idle after release");

    // One word sampled between X words, which must not reach the code while sample is low
    sample = 1'b1;
    therm = WORD;
    cycles(1, "sampling");
    sample = 1'b0;
    therm = 'x;
    cycles(SETTLE_CYCLES, "after sampling");

    // Reset again while a word is in the registers, away from the clock edge
    sample = 1'b1;
    therm = WORD;
    cycles(1, "sampling");
    #2 rst_n = 1'b0;
    therm = 'x;
    sample = 1'bx;
    #1 count_unknowns("at second reset");
    cycles(RESET_CYCLES, "in second reset");
    rst_n = 1'b1;
    sample = 1'b0;
    cycles(IDLE_CYCLES, "idle after second release");

    $display("checks = %0d", checks);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
