// Reset test of zanscr_counter with every other input unknown.
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 50.0;

    logic        CLK = 1'bx;
    logic        RST = 1'bx;
    logic        START = 1'bx;
    logic [15:0] WINDOW = 'x;
    logic        DOUT = 1'bx;
    logic [16:0] COUNT;
    logic        DONE;

    zanscr_counter dut (.*);

    logic [17:0] outputs;
    logic [17:0] unknown = '0;
    integer      checks = 0;

    task automatic check_outputs;
        outputs = {COUNT, DONE};
        for (int b = 0; b < 18; b++)
            if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1)
                unknown[b] = 1'b1;
        checks++;
    endtask

    // one clock, with the outputs checked a tenth of a period after the rising edge
    task automatic clock_and_check;
        CLK = 1'b0;
        #(PERIOD / 2);
        CLK = 1'b1;
        #(PERIOD / 10);
        check_outputs();
        #(PERIOD / 2 - PERIOD / 10);
    endtask

    initial begin
        // RESET WITH THE CLOCK UNKNOWN
        #(PERIOD / 5);
        RST = 1'b1;
        #(PERIOD / 5);
        check_outputs();

        // RESET WITH THE CLOCK RUNNING
        repeat (4) clock_and_check();

        // RELEASE, NO START
        CLK = 1'b0;
        #(PERIOD / 2);
        CLK = 1'b1;
        #(PERIOD / 10);
        RST = 1'b0;
        START = 1'b0;
        #(PERIOD / 2 - PERIOD / 10);
        repeat (4) clock_and_check();

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
