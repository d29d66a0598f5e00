// Dincap control: enable, test mode and trim sequencing on the 100 MHz clock.
// en_req and test_req are synchronised and drive EN and TEST. Every enable, TEST change
// and TRIM load raises CHG for 16 cycles and drops READY for 32, so the coupling networks
// and bias filters are charged before the gain is used. TEST moves only after CHG has been
// high for a cycle, and TRIM loads from trim_in only while disabled or in test mode.

`timescale 1ns / 1ps

module dincap_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en_req,
    input  logic       test_req,
    input  logic [2:0] trim_in,
    output logic       EN,
    output logic       TEST,
    output logic       CHG,
    output logic [2:0] TRIM,
    output logic       READY
);

    localparam int CHARGE_CYCLES = 16;
    localparam int READY_CYCLES = 32;
    localparam logic [2:0] TRIM_RESET = 3'd4;

    // Reset release
    logic [1:0] reset_sync;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Request synchronisers. The bits of trim_in can resolve on different edges, so a code
    // change may load a mixed code for one cycle; the right code loads on the next edge and
    // restarts CHG.
    logic [1:0] en_sync, test_sync;
    logic [2:0] trim_meta, trim_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            en_sync <= '0;
            test_sync <= '0;
            trim_meta <= TRIM_RESET;
            trim_sync <= TRIM_RESET;
        end else begin
            en_sync <= {en_sync[0], en_req};
            test_sync <= {test_sync[0], test_req};
            trim_meta <= trim_in;
            trim_sync <= trim_meta;
        end

    // Sequencer
    logic [5:0] count;
    logic [5:0] count_next;
    logic test_change, trim_load;

    assign test_change = EN && test_sync[1] != TEST;
    assign trim_load = trim_sync != TRIM && TEST;
    assign count_next = count == READY_CYCLES ? count : count + 6'd1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            EN <= 1'b0;
            TEST <= 1'b0;
            CHG <= 1'b0;
            READY <= 1'b0;
            TRIM <= TRIM_RESET;
            count <= '0;
        end else if (!en_sync[1]) begin
            EN <= 1'b0;
            TEST <= 1'b0;
            CHG <= 1'b0;
            READY <= 1'b0;
            TRIM <= trim_sync;
            count <= '0;
        end else if (!EN) begin
            EN <= 1'b1;
            CHG <= 1'b1;
            count <= '0;
        end else if (test_change && !CHG) begin
            // CHG leads a TEST change by one cycle, so the mux switches on charged networks
            CHG <= 1'b1;
            READY <= 1'b0;
            count <= '0;
        end else if (test_change || trim_load) begin
            if (test_change) TEST <= test_sync[1];
            if (trim_load) TRIM <= trim_sync;
            CHG <= 1'b1;
            READY <= 1'b0;
            count <= '0;
        end else begin
            CHG <= count_next < CHARGE_CYCLES;
            READY <= count_next == READY_CYCLES;
            count <= count_next;
        end

endmodule
