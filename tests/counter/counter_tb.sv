// Self-checking testbench of zanscr_counter on a recorded bit stream.
`timescale 1ns / 1ps

module counter_tb;

    localparam int  MAX_CLOCKS = 1 << 18;
    localparam int  MAX_WINDOWS = 256;
    localparam real PERIOD = 50.0;
    localparam real CHECK = 1.0;    // outputs are read this long after CLK rises

    logic        CLK = 1'b0;
    logic        RST = 1'b0;
    logic        START = 1'b0;
    logic [15:0] WINDOW = '0;
    logic        DOUT = 1'b0;
    logic [16:0] COUNT;
    logic        DONE;

    zanscr_counter dut (.*);

    logic   bits [0:MAX_CLOCKS-1];
    integer start_at [0:MAX_WINDOWS-1];
    integer length [0:MAX_WINDOWS-1];
    integer expected [0:MAX_WINDOWS-1];
    integer completes [0:MAX_WINDOWS-1];
    integer seen [0:MAX_WINDOWS-1];
    integer failed [0:MAX_WINDOWS-1];

    string  stream_file, schedule_file;
    real    delay;
    integer clocks, windows, handle, fields, failures, idle_failed;
    integer clock, current, next;

    // SCHEDULE AND STREAM
    initial begin
        if (!$value$plusargs("stream=%s", stream_file) || !$value$plusargs("schedule=%s", schedule_file))
            $fatal(1, "give +stream=FILE and +schedule=FILE");
        if (!$value$plusargs("delay=%f", delay))
            delay = 3.0;

        handle = $fopen(schedule_file, "r");
        if (handle == 0)
            $fatal(1, "cannot open %s", schedule_file);
        fields = $fscanf(handle, "clocks %d windows %d\n", clocks, windows);
        if (fields != 2 || clocks > MAX_CLOCKS || windows > MAX_WINDOWS || windows < 1)
            $fatal(1, "bad schedule header in %s", schedule_file);
        for (int i = 0; i < windows; i++) begin
            fields = $fscanf(handle, "%d %d %d %d\n", start_at[i], length[i], completes[i], expected[i]);
            if (fields != 4 || length[i] < 1 || length[i] > 65536)
                $fatal(1, "bad schedule line %0d in %s", i, schedule_file);
            seen[i] = -1;
            failed[i] = 0;
        end
        $fclose(handle);
        $readmemb(stream_file, bits, 0, clocks - 1);
    end

    // STIMULUS AND CHECKS
    // DOUT and START move a few ns after CLK rises, as the modulator and the tester drive them.
    initial begin
        idle_failed = 0;
        #(PERIOD / 10);
        RST = 1'b1;
        #(PERIOD * 2.15);
        RST = 1'b0;
        #(PERIOD * 1.75);

        current = -1;
        next = 0;
        for (clock = 0; clock < clocks; clock++) begin
            CLK = 1'b1;
            #(CHECK);

            if (next < windows && start_at[next] == clock) begin
                current = next;
                next++;
            end
            if (current < 0) begin
                if (DONE !== 1'b0 || COUNT !== 17'd0)
                    idle_failed = 1;
            end else if (completes[current] != 0 && clock >= start_at[current] + length[current]) begin
                if (seen[current] < 0)
                    seen[current] = (^COUNT === 1'bx) ? -2 : int'(COUNT);
                if (DONE !== 1'b1 || COUNT !== 17'(expected[current]))
                    failed[current] = 1;
            end else if (DONE !== 1'b0) begin
                failed[current] = 1;
            end

            #(delay - CHECK);
            DOUT = bits[clock];
            if (next < windows && start_at[next] == clock + 1) begin
                START = 1'b1;
                WINDOW = 16'(length[next] - 1);
            end else begin
                START = 1'b0;
                WINDOW = 16'($random);
            end

            #(PERIOD / 2 - delay);
            CLK = 1'b0;
            #(PERIOD / 2);
        end

        // REPORT
        failures = idle_failed;
        $display("idle %s", idle_failed ? "fail" : "pass");
        for (int i = 0; i < windows; i++) begin
            if (completes[i] != 0 && seen[i] != expected[i])
                failed[i] = 1;
            failures += failed[i];
            if (completes[i] != 0)
                $display("window %0d start %0d length %0d count %0d expected %0d %s",
                         i, start_at[i], length[i], seen[i], expected[i], failed[i] ? "fail" : "pass");
            else
                $display("window %0d start %0d length %0d restarted %s",
                         i, start_at[i], length[i], failed[i] ? "fail" : "pass");
        end
        $display("windows %0d failures %0d", windows, failures);
        $finish;
    end

endmodule
