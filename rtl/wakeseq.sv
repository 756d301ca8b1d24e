// wakeseq: the wake-up sequencer of Atimbre, on the 1.2 V DVDD domain (sg13g2_stdcell).
//
// While rst_n or en is low the whole state is forced asynchronously: bias off, integrators reset, both
// bridge legs held low, ready low, the cycle counter cleared. So no state survives a stopped clock: the
// sequencer stops its own clock (the carrier) when it turns the bias off, and it never resumes from the
// middle of a count.
//
// When en (with rst_n) rises, bias_en rises at once, with no clock: the bias and then the carrier start.
// The carrier, brought down to DVDD by lvldn, clocks the sequencer. The release of the asynchronous
// clear is taken through a two-stage synchroniser, which also absorbs the oscillator's first, possibly
// runt, edges. After that, N clean carrier cycles are counted; on the edge that ends the N-th, int_rst
// and hold fall together (one flop drives both), so both legs leave the held-low state on the same edge
// with the integrators only just released: VOP - VON is then the OTA's offset alone. ready rises on that
// same edge.
`timescale 1ns / 1ps

module wakeseq #(
    parameter int N = 16  // carrier cycles of integrator reset after the synchroniser: 16 x 1.3 us at 0.765 MHz
) (
    input  logic rst_n,   // chip reset, active low, DVDD level
    input  logic en,      // enable, DVDD level
    input  logic clk,     // carrier clock from lvldn
    output logic bias_en, // to lvlup -> bias EN
    output logic int_rst, // to lvlup -> OTA RST (integrator reset)
    output logic hold,    // to lvlup -> both drivers' HOLD (legs low)
    output logic ready    // the count has ended and both legs are released (the supply is not watched)
);
    localparam int W = $clog2(N + 1);

    logic          awake_n;   // asynchronous clear, active low: both pins must be high
    logic [1:0]    sync;      // release synchroniser of awake_n
    logic [W-1:0]  count;     // clean carrier cycles since the synchroniser released
    logic          released;  // one flop: int_rst and hold are its inverse

    assign awake_n = rst_n & en;
    assign bias_en = awake_n;

    always_ff @(posedge clk or negedge awake_n)
        if (!awake_n) sync <= 2'b00;
        else          sync <= {sync[0], 1'b1};

    always_ff @(posedge clk or negedge awake_n)
        if (!awake_n) begin
            count    <= '0;
            released <= 1'b0;
        end else if (sync[1] && !released) begin
            count    <= count + 1'b1;
            released <= (count == W'(N - 1));
        end

    assign int_rst = ~released;
    assign hold    = ~released;
    assign ready   = released;
endmodule
