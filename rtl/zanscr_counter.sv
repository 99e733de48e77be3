// Ones counter that reads the modulator's DOUT over a programmable window.
module zanscr_counter (
    input  logic        CLK,
    input  logic        RST,
    input  logic        START,
    input  logic [15:0] WINDOW,     // window length less one
    input  logic        DOUT,
    output logic [16:0] COUNT,
    output logic        DONE
);

    logic        sample;
    logic        active;
    logic [15:0] remaining;

    // DOUT CAPTURE
    // DOUT moves a few ns after CLK rises, so it is captured on the falling edge, and
    // the path to the counting logic below is a half cycle.
    always_ff @(negedge CLK or posedge RST)
        if (RST)
            sample <= 1'b0;
        else
            sample <= DOUT;

    // WINDOW AND COUNT
    always_ff @(posedge CLK or posedge RST)
        if (RST) begin
            active    <= 1'b0;
            remaining <= '0;
            COUNT     <= '0;
            DONE      <= 1'b0;
        end else if (START) begin
            active    <= 1'b1;
            remaining <= WINDOW;
            COUNT     <= '0;
            DONE      <= 1'b0;
        end else if (active) begin
            COUNT <= COUNT + 17'(sample);
            if (remaining == '0) begin
                active <= 1'b0;
                DONE   <= 1'b1;
            end else begin
                remaining <= remaining - 16'd1;
            end
        end

endmodule
