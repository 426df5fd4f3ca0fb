// =============================================================================
// sequencer_tb.sv  Icarus testbench of the sequencer
// =============================================================================
// The kit's Verilog models carry no delays, so this bench checks the order of
// events cycle by cycle. Edge timing is measured in SPICE.

`timescale 1ns/10ps

module sequencer_tb;

    localparam real PERIOD = 20.0;

    logic        CLK      = 1'b0;
    logic        RST_N    = 1'b0;
    logic        EN       = 1'b0;
    logic        WE       = 1'b0;
    logic [3:0]  A        = '0;
    logic [15:0] D        = '0;

    wire  [3:0]  a_q;
    wire  [15:0] d_q;
    wire         wl_en;
    wire         pre_n;
    wire         we_en;
    wire         read_window;

    int checks   = 0;
    int failures = 0;
    int unknowns = 0;

    logic [3:0]  held_address = '0;
    logic [15:0] held_data    = '0;

    sequencer dut (
        .CLK(CLK), .RST_N(RST_N), .EN(EN), .WE(WE), .A(A), .D(D),
        .a_q(a_q), .d_q(d_q),
        .wl_en(wl_en), .pre_n(pre_n), .we_en(we_en), .read_window(read_window)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic expect_bit(input string name, input logic actual, input logic wanted);
        checks++;
        if ($isunknown(actual)) begin
            unknowns++;
            $display("%8.2f ns  %s is %b", $realtime, name, actual);
        end else if (actual !== wanted) begin
            failures++;
            $display("%8.2f ns  %s = %b, expected %b", $realtime, name, actual, wanted);
        end
    endtask

    task automatic expect_registers(input logic [3:0] address, input logic [15:0] data);
        checks++;
        if ($isunknown({a_q, d_q})) begin
            unknowns++;
            $display("%8.2f ns  a_q = %h, d_q = %h", $realtime, a_q, d_q);
        end else if (a_q !== address || d_q !== data) begin
            failures++;
            $display("%8.2f ns  a_q = %h, d_q = %h, expected %h, %h",
                     $realtime, a_q, d_q, address, data);
        end
    endtask

    task automatic expect_idle();
        expect_bit("wl_en", wl_en, 1'b0);
        expect_bit("we_en", we_en, 1'b0);
        expect_bit("read_window", read_window, 1'b0);
        expect_bit("pre_n", pre_n, 1'b0);
    endtask

    // Reset held for some rising edges, with idle outputs and cleared
    // registers checked at each, then released away from the rising edge.
    task automatic hold_reset_then_release(input int edges);
        repeat (edges) begin
            @(posedge CLK);
            #5;
            expect_idle();
            expect_registers('0, '0);
        end
        @(negedge CLK);
        #2 RST_N = 1'b1;
    endtask

    // One clock cycle. Inputs change in the low phase, the word-line phase is
    // checked 5 ns after the rising edge and the precharge phase 5 ns after
    // the falling edge. The check 0.5 ns after the falling edge sees the read
    // window end with the word line, ahead of precharge. d_q holds the last
    // written word through reads and standby.
    task automatic cycle(input logic enable, input logic write,
                         input logic [3:0] address, input logic [15:0] data);
        EN = enable;
        WE = write;
        A  = address;
        D  = data;
        @(posedge CLK);
        if (enable)
            held_address = address;
        if (enable && write)
            held_data = data;
        #5;
        expect_bit("wl_en", wl_en, enable);
        expect_bit("pre_n", pre_n, enable);
        expect_bit("we_en", we_en, enable && write);
        expect_bit("read_window", read_window, enable && !write);
        expect_registers(held_address, held_data);
        @(negedge CLK);
        #0.5;
        expect_bit("wl_en", wl_en, 1'b0);
        expect_bit("read_window", read_window, 1'b0);
        #4.5;
        expect_idle();
        expect_registers(held_address, held_data);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        // reset with the clock running and a write requested
        EN = 1'b1;
        WE = 1'b1;
        A  = 4'h9;
        D  = 16'hbeef;
        hold_reset_then_release(3);

        // writes, then reads of the same words
        cycle(1'b1, 1'b1, 4'h0, 16'h5555);
        cycle(1'b1, 1'b1, 4'h5, 16'haaaa);
        cycle(1'b1, 1'b1, 4'ha, 16'h0f0f);
        cycle(1'b1, 1'b1, 4'hf, 16'hf0f0);
        cycle(1'b1, 1'b0, 4'h0, 16'h1234);
        cycle(1'b1, 1'b0, 4'h5, 16'h0000);
        cycle(1'b1, 1'b0, 4'ha, 16'hffff);
        cycle(1'b1, 1'b0, 4'hf, 16'h8001);

        // standby: inputs move, registers hold
        cycle(1'b0, 1'b1, 4'h3, 16'h3333);
        cycle(1'b0, 1'b0, 4'hc, 16'hcccc);
        cycle(1'b0, 1'b1, 4'h7, 16'h7777);

        // access in the first cycle after EN rises
        cycle(1'b1, 1'b0, 4'h6, 16'h6666);
        cycle(1'b1, 1'b1, 4'h9, 16'h9999);
        cycle(1'b0, 1'b0, 4'h2, 16'h2222);
        cycle(1'b1, 1'b1, 4'hb, 16'hbbbb);

        // reset in the middle of a write
        EN = 1'b1;
        WE = 1'b1;
        A  = 4'hd;
        D  = 16'hdddd;
        @(posedge CLK);
        #3;
        expect_bit("wl_en", wl_en, 1'b1);
        expect_bit("we_en", we_en, 1'b1);
        RST_N = 1'b0;
        #0.01;
        expect_bit("wl_en", wl_en, 1'b0);
        expect_bit("we_en", we_en, 1'b0);
        expect_bit("read_window", read_window, 1'b0);
        hold_reset_then_release(2);
        held_address = '0;
        held_data    = '0;

        // the macro works again after the reset
        cycle(1'b1, 1'b0, 4'hd, 16'h0000);
        cycle(1'b1, 1'b1, 4'h1, 16'h1111);
        cycle(1'b0, 1'b0, 4'h0, 16'h0000);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
