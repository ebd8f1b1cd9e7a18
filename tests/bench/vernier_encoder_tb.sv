// Self-checking bench that streams the model's vectors through the encoder and counts wrong outputs.
`timescale 1ns / 1ps

module vernier_encoder_tb;

  localparam int MAX_VECTORS = 1024;
  localparam int LATENCY = 2;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        sample = 1'b0;
  logic [15:0] therm = '0;
  logic [4:0]  code;
  logic        valid;

  logic        sample_in [MAX_VECTORS];
  logic [15:0] therm_in [MAX_VECTORS];
  logic [4:0]  code_out [MAX_VECTORS];
  logic        valid_out [MAX_VECTORS];

  int count = 0;
  int checked = 0;
  int wrong = 0;

  vernier_encoder dut (.*);

  always #5 clk = ~clk;

  // VECTORS
  task automatic read_vectors();
    string path;
    int file, fields;
    logic [3:0] s, v;
    logic [15:0] t;
    logic [7:0] c;
    if (!$value$plusargs("vectors=%s", path)) begin
      $fatal(1, "no +vectors=FILE");
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $fatal(1, "cannot open %s", path);
    end
    forever begin
      fields = $fscanf(file, "%h %h %h %h\n", s, t, c, v);
      if (fields == -1) break;
      if (fields != 4 || count == MAX_VECTORS) begin
        $fatal(1, "%s line %0d unreadable", path, count + 1);
      end
      sample_in[count] = s[0];
      therm_in[count] = t;
      code_out[count] = c[4:0];
      valid_out[count] = v[0];
      count++;
    end
    $fclose(file);
  endtask

  // CHECK
  task automatic check(int index);
    checked++;
    if (code !== code_out[index] || valid !== valid_out[index]) begin
      wrong++;
      $display("wrong %0d: sample %b therm %h gave code %0d valid %b, expected code %0d valid %b", index,
               sample_in[index], therm_in[index], code, valid, code_out[index], valid_out[index]);
    end
  endtask

  // STIMULUS
  // Inputs change and outputs are read at the falling edge, half a cycle from the registers' edge.
  initial begin
    read_vectors();
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    for (int cycle = 0; cycle < count + LATENCY; cycle++) begin
      @(negedge clk);
      if (cycle >= LATENCY) check(cycle - LATENCY);
      if (cycle < count) begin
        sample = sample_in[cycle];
        therm = therm_in[cycle];
      end else begin
        sample = 1'b0;
      end
    end

    $display("checked = %0d", checked);
    $display("wrong = %0d", wrong);
    $finish;
  end

endmodule
