// Register block on clk_ref, APB with no wait states

module regs #(
    parameter logic [2:0] PROP0_RESET = 3'd3,
    parameter logic [2:0] PROP1_RESET = 3'd4,
    parameter logic [2:0] PROP2_RESET = 3'd4,
    parameter logic [2:0] PROP3_RESET = 3'd5
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic        locked,
    input  logic        fail,
    input  logic [2:0]  state,
    input  logic [6:0]  fine_code,
    input  logic [3:0]  band,
    output logic        start,
    output logic        standby,
    output logic        band_override,
    output logic        div_write,
    output logic [2:0]  div_n,
    output logic [3:0]  band_register,
    output logic [11:0] prop_table
);

    localparam logic [3:0] CTRL   = 4'd0;
    localparam logic [3:0] DIV    = 4'd1;
    localparam logic [3:0] BAND   = 4'd2;
    localparam logic [3:0] PROP0  = 4'd3;
    localparam logic [3:0] PROP3  = 4'd6;
    localparam logic [3:0] STATUS = 4'd7;
    localparam logic [3:0] CODES  = 4'd8;

    localparam logic [15:0] DIV_LARGEST = 16'd4;

    logic write;
    logic refused;

    assign write  = psel && penable && pwrite;
    assign pready = 1'b1;

    // A DIV value above 4 is refused whole, because the counter and the sequencer would take
    // different N from it. Writes to STATUS, CODES and unmapped addresses are refused too.
    always_comb
        case (paddr)
            CTRL, BAND: refused = 1'b0;
            DIV:        refused = pwdata > DIV_LARGEST;
            default:    refused = paddr < PROP0 || paddr > PROP3;
        endcase

    assign pslverr = write && refused;

    // writes
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start         <= 1'b0;
            standby       <= 1'b0;
            band_override <= 1'b0;
            div_write     <= 1'b0;
            div_n         <= 3'd2;
            band_register <= 4'd8;
            prop_table    <= {PROP3_RESET, PROP2_RESET, PROP1_RESET, PROP0_RESET};
        end else begin
            start     <= write && paddr == CTRL && pwdata[0];
            div_write <= write && paddr == DIV && !refused;
            if (write && !refused)
                case (paddr)
                    CTRL: begin
                        standby       <= pwdata[1];
                        band_override <= pwdata[2];
                    end
                    DIV:  div_n         <= pwdata[2:0];
                    BAND: band_register <= pwdata[3:0];
                    default:
                        if (paddr >= PROP0 && paddr <= PROP3)
                            prop_table[3 * (paddr - PROP0) +: 3] <= pwdata[2:0];
                endcase
        end

    // reads
    always_comb begin
        prdata = '0;
        if (psel)
            case (paddr)
                CTRL:   prdata[2:1] = {band_override, standby};
                DIV:    prdata[2:0] = div_n;
                BAND:   prdata[3:0] = band_register;
                STATUS: prdata[6:0] = {state, 2'b00, fail, locked};
                CODES:  prdata[11:0] = {band, 1'b0, fine_code};
                default:
                    if (paddr >= PROP0 && paddr <= PROP3)
                        prdata[2:0] = prop_table[3 * (paddr - PROP0) +: 3];
            endcase
    end

endmodule
