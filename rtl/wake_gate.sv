// ----------------------------------------------------------------------------
// wake_gate.sv: clock release gate with power-on reset
// ----------------------------------------------------------------------------

module wake_gate (
    input  logic en,
    input  logic porb,
    input  logic clkr,
    output logic clk,
    output logic run,
    output logic runb
);

    logic       count_resetb;
    logic [6:0] stage;
    logic       release_q;

    // Edge count
    // A thermometer chain whose stages take turns on the rising and falling
    // edges of CLKR, so every register samples data launched half a period
    // earlier. This keeps hold margin at the slow, low-power clock edges.
    // Stage 6 is set by the fourth rising edge. Stage 0 samples EN rather
    // than a constant, so that no register input is tied to the supply.
    assign count_resetb = porb & en;

    always_ff @(posedge clkr or negedge count_resetb) begin
        if (!count_resetb) begin
            stage[0] <= 1'b0;
            stage[2] <= 1'b0;
            stage[4] <= 1'b0;
            stage[6] <= 1'b0;
        end else begin
            stage[0] <= en;
            stage[2] <= stage[1];
            stage[4] <= stage[3];
            stage[6] <= stage[5];
        end
    end

    always_ff @(negedge clkr or negedge count_resetb) begin
        if (!count_resetb) begin
            stage[1] <= 1'b0;
            stage[3] <= 1'b0;
            stage[5] <= 1'b0;
        end else begin
            stage[1] <= stage[0];
            stage[3] <= stage[2];
            stage[5] <= stage[4];
        end
    end

    // Release latch
    // Transparent while CLKR is low, so the release moves only between
    // high phases and the gated clock cannot be cut short. EN low or PORB
    // low clears the chain at once: during a low phase the release follows
    // at once, and during a high phase as soon as CLKR falls. PORB does not
    // clear the latch directly, because a reset in a supply dip lands at
    // any phase of the clock. While PORB is low the shifter holds CLKR low,
    // at once on the ramp and at the latest a fixed delay after PORB falls.
    always_latch begin
        if (!clkr)
            release_q = stage[6];
    end

    // Outputs
    // RUN stays high until a released high phase ends, so that the ring is
    // not stopped under it.
    assign clk  = clkr & release_q;
    assign run  = release_q | (porb & en);
    assign runb = ~run;

endmodule
