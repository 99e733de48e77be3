// Drives the zanscr model with a DC current and an optional sine, writes its bit stream, and reads it
// through the ones counter as the tester does.
module zanscr_model_tb;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic [4:0] trim;
  real iin;
  logic dout;
  real v1, v2, v3;
  logic start = 1'b0;
  logic [15:0] window;
  logic [16:0] count;
  logic done;

  zanscr_model dut (.clk, .rst, .trim, .iin, .dout, .v1, .v2, .v3);
  zanscr_counter counter (.CLK(clk), .RST(rst), .START(start), .WINDOW(window), .DOUT(dout), .COUNT(count),
                          .DONE(done));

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
    // the counter's window is the record, or its first 65,536 bits when it is longer
    window = 16'((clocks < 65536 ? clocks : 65536) - 1);
    fd = $fopen(bits_path, "w");
    if (fd == 0) $fatal(1, "zanscr_model_tb: cannot write %s", bits_path);

    // one reset edge, then bit 0 is the decision on the reset state
    iin = current;
    #25 clk = 1'b1;
    #25 clk = 1'b0;
    rst = 1'b0;

    // START is taken at the rising edge that makes bit `settle`, so the counter's window starts with
    // the first bit written to the file; one clock after the window DONE rises, and COUNT holds.
    for (int n = 0; n <= settle + clocks; n++) begin
      iin = current + amplitude * $sin(2.0 * 3.141592653589793 * frequency * (n + 0.5) * dut.period);
      start = n == settle;
      #25 clk = 1'b1;
      #25 clk = 1'b0;
      if (n >= settle && n < settle + clocks) $fwrite(fd, "%0d\n", dout);
    end
    $fclose(fd);
    // the tester's reading, judged by the tester's procedure
    $display("done = %0d", done);
    $display("count = %0d", count);
    $finish;
  end

endmodule
