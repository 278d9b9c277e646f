module outphase_reg (
    input  logic tck,
    input  logic tdi,
    input  logic tld,
    input  logic rst_n,
    output logic en_a,
    output logic en_b,
    output logic tdo
);

    logic [1:0] shift;
    logic [1:0] update;

    always_ff @(posedge tck or negedge rst_n) begin
        if (!rst_n) begin
            shift  <= 2'b00;
            update <= 2'b00;
        end else if (tld) begin
            update <= shift;
        end else begin
            shift <= {shift[0], tdi};
        end
    end

    assign en_a = update[0];
    assign en_b = update[1];
    assign tdo  = shift[1];

endmodule
