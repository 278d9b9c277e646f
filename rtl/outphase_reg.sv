module outphase_reg (
    input  logic tck,
    input  logic tdi,
    input  logic tld,
    input  logic rst_n,
    output logic en_a,
    output logic en_b,
    output logic pd,
    output logic tdo
);

    // a frame is pd, en_b, en_a in the order shifted in
    localparam logic [2:0] SLEEP = 3'b100;

    logic [2:0] shift;
    logic [2:0] update;

    // the shift register resets to sleep as well, so that tdo and an update straight after reset
    // both give sleep
    always_ff @(posedge tck or negedge rst_n) begin
        if (!rst_n) begin
            shift  <= SLEEP;
            update <= SLEEP;
        end else if (tld) begin
            update <= shift;
        end else begin
            shift <= {shift[1:0], tdi};
        end
    end

    assign en_a = update[0];
    assign en_b = update[1];
    assign pd   = update[2];
    assign tdo  = shift[2];

endmodule
