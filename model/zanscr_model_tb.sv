// Drives the zanscr model with a DC current and an optional sine, and writes its bit stream.
module zanscr_model_tb;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic [4:0] trim;
  real iin;
  logic dout;
  real v1, v2, v3;

  zanscr_model dut (.clk, .rst, .trim, .iin, .dout, .v1, .v2, .v3);

  initial begin
    string bits_path;
    real current, amplitude, frequency;
    int code, clocks, settle, fd;

    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "zanscr_model_tb: no +bits=FILE");
    if (!$value$plusargs("code=%d", code)) $fatal(1, "zanscr_model_tb: no +code=N");
    if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "zanscr_model_tb: no +clocks=N");
    if (!$value$plusargs("settle=%d", settle)) settle = 0;
    if (!$value$plusargs("current=%f", current)) $fatal(1, "zanscr_model_tb: no +current=A");
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("frequency=%f", frequency)) frequency = 0.0;
    if (code < 0 || code > 31) $fatal(1, "zanscr_model_tb: code %0d is outside 0 to 31", code);
    if (clocks < 1 || settle < 0) $fatal(1, "zanscr_model_tb: %0d clocks after %0d", clocks, settle);
    trim = code[4:0];
    fd = $fopen(bits_path, "w");
    if (fd == 0) $fatal(1, "zanscr_model_tb: cannot write %s", bits_path);

    // one reset edge, then bit 0 is the decision on the reset state
    iin = current;
    #25 clk = 1'b1;
    #25 clk = 1'b0;
    rst = 1'b0;

    for (int n = 0; n < settle + clocks; n++) begin
      iin = current + amplitude * $sin(2.0 * 3.141592653589793 * frequency * (n + 0.5) * dut.period);
      #25 clk = 1'b1;
      #25 clk = 1'b0;
      if (n >= settle) $fwrite(fd, "%0d\n", dout);
    end
    $fclose(fd);
    $finish;
  end

endmodule
