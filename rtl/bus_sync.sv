`timescale 1ns / 1ps

// Bus crossing by a toggle handshake, refreshed continuously.
// The source side loads a holding register and toggles a request. The destination
// copies the holding register once the synchronised request has toggled and returns
// it as the acknowledge, and only then may the source load the holding register again,
// so the bus is always stable when it is copied. A round trip takes about three
// edges of each clock.
module bus_sync #(
    parameter int unsigned      WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic [WIDTH-1:0] source_data,
    input  logic             destination_clk,
    input  logic             destination_rst_n,
    output logic [WIDTH-1:0] destination_data
);

    logic [WIDTH-1:0] hold;
    logic             request, acknowledge;
    logic             request_sync, acknowledge_sync;

    // Source side
    synchroniser acknowledge_synchroniser (
        .clk   (source_clk),
        .rst_n (source_rst_n),
        .in    (acknowledge),
        .out   (acknowledge_sync)
    );

    always_ff @(posedge source_clk or negedge source_rst_n) begin
        if (!source_rst_n) begin
            hold    <= RESET;
            request <= 1'b0;
        end else if (acknowledge_sync == request) begin
            hold    <= source_data;
            request <= !request;
        end
    end

    // Destination side
    synchroniser request_synchroniser (
        .clk   (destination_clk),
        .rst_n (destination_rst_n),
        .in    (request),
        .out   (request_sync)
    );

    always_ff @(posedge destination_clk or negedge destination_rst_n) begin
        if (!destination_rst_n) begin
            destination_data <= RESET;
            acknowledge      <= 1'b0;
        end else if (request_sync != acknowledge) begin
            destination_data <= hold;
            acknowledge      <= request_sync;
        end
    end

endmodule
