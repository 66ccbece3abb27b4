// ------------------------------------------------------------------
// adder4_registered.v: four-bit adder between two register banks
// ------------------------------------------------------------------
module adder4_registered (
    input  wire       clk,
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       cin,
    output reg  [3:0] sum,
    output reg        cout
);

    reg [3:0] a_q;
    reg [3:0] b_q;
    reg       cin_q;

    // No reset, so that a plain rising-edge flip-flop (sky130 dfxtp_1)
    // maps every bit.
    always @(posedge clk) begin
        a_q         <= a;
        b_q         <= b;
        cin_q       <= cin;
        {cout, sum} <= a_q + b_q + cin_q;
    end

endmodule
