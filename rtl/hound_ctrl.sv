// HOUND power-up sequencer.
//
// The clock is gated by en in one NAND2 at the pin, so nothing toggles in
// power-down, and en low clears every flip-flop asynchronously. A two-stage
// synchroniser raises run, and a counter then raises release after N1 clocks
// and ready after N2 clocks. release and ready are ANDed with run, so all three
// drop together as soon as en falls.

`timescale 1ns / 1ns

module hound_ctrl #(
    parameter int N1 = 128,
    parameter int N2 = 512
) (
    input  logic clk,
    input  logic en,
    output logic run,
    // release is a Verilog keyword, so the port is an escaped identifier to keep the macro's net name
    output logic \release ,
    output logic ready
);

    localparam int WIDTH = $clog2(N2 + 1);

    logic gated_clock;
    logic [1:0] sync;
    logic [WIDTH-1:0] count;

    // Clock gate at the pin
    // The flops take the rising edge of the NAND output, which is the falling edge of clk.
    // Removal of the clear then always leads the first clock edge by at least half a period.
    // Synthesis gets the kit cell by name, because Yosys would otherwise fold the inversion
    // into the flops and leave an AND gate at the pin.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__nand2_1 clock_gate (.A(clk), .B(en), .Y(gated_clock));
`else
    assign gated_clock = ~(clk & en);
`endif

    // Enable synchroniser
    always_ff @(posedge gated_clock or negedge en) begin
        if (!en) sync <= '0;
        else     sync <= {sync[0], 1'b1};
    end

    assign run = sync[1];

    // Sequence counter
    // The count holds at N2 through its enable instead of a second gated clock, so the
    // flow sees a single clock. Any count past N2, however reached, also holds.
    always_ff @(posedge gated_clock or negedge en) begin
        if (!en)                    count <= '0;
        else if (run && count < N2) count <= count + 1'b1;
    end

    assign \release = run && (count >= N1);
    assign ready    = run && (count >= N2);

endmodule
