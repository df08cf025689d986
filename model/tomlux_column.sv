// Tomlux column real-number model

`timescale 1ns / 1ps

// Defaults are the model bench's block runs at tt on the extracted pixel,
// column load and DDS with the row drivers and column bias as schematics
// (signoff sim signoff/tomlux.toml model --corner tt, before the first commit
// of this model).
module tomlux_column #(
    // pixel and CTIA
    parameter real CFB_F            = 4.282e-15,   // feedback capacitance with parasitics
    parameter real CP_F             = 182.2e-15,   // rest of the island: photodiode, M1 gate, wiring
    parameter real CTIA_GAIN        = 2014.0,      // open-loop gain as a read samples the column line
    parameter real VSTAR_V          = 0.6226,      // PD and COL while M4 is on
    parameter real LEAKAGE_A        = 3.14e-15,    // drawn from each PD besides the photodiode
    parameter real PEDESTAL_C       = 0.2345e-15,  // island charge left by the release of M4
    parameter real KNEE_LOSS_V      = 32.76e-3,    // PD drop per unit of the knee function
    parameter real KNEE_V           = 1.7064,      // COL at which the shared load leaves saturation
    parameter real KNEE_WIDTH_V     = 41.46e-3,
    parameter real COL_BOTTOM_V     = 0.3229,      // M2 and M1 leave saturation
    // DDS
    parameter real CH2_F            = 1.0e-12,
    parameter real CH_RATIO         = 0.9876,      // CH1 / CH2
    parameter real CX_F             = 0.6095e-12,  // X to AC ground besides CH1 and CH2
    parameter real DDS_GAIN         = 872.8,       // amplifier open-loop gain
    parameter real VTRIP_V          = 0.7385,      // amplifier's auto-zero level at X
    parameter real X_CHARGE_C       = -6.750e-15,  // charge that AZ and RF leave on X as they open
    parameter real VREF_V           = 0.3156,
    parameter real OUT_TOP_V        = 1.7206,
    parameter real OUT_KNEE_V       = 36.36e-3,
    parameter real OUT_BOTTOM_V     = 55.9e-3
) (
    input  real         vdda, vddd, vss,   // V
    input  real         ibias,             // A into IBIAS
    input  logic        wake, settle, boost, share, tx, shs, shr, hold, rst_end,
    input  logic [31:0] sel_in, rst_in,
    input  real         pd [0:31],         // A: current each photodiode draws from its PD node (photo + dark); the photodiode's 150 fF is part of the island capacitance parameter
    output real         out                // V
);

    localparam real SECONDS_PER_NS = 1.0e-9;
    localparam real CEFF_F = CFB_F + (CFB_F + CP_F) / CTIA_GAIN;   // Cfb as the finite loop gain leaves it

    // island state of every pixel
    real island_c [0:31];    // charge drawn from the island since its release, pedestal included
    real updated_ns [0:31];  // time up to which island_c is integrated
    real current_a [0:31];   // current held since updated_ns
    logic [31:0] resetting;  // M4 on: Cfb shorted

    // column line and DDS nodes, for hierarchical probes
    real col;                // V
    real pd_level;           // V, PD of the selected pixel
    real y;                  // CH1's column-side plate
    real x;                  // amplifier input
    real x_charge;           // charge on the X node while AZ is open
    logic auto_zero;
    logic s1_closed;
    logic settled;           // a settle row has charged the held VBP and VCN
    logic selected_any;
    integer selected;

    // Integrate the photodiode and leakage charge up to now
    task automatic integrate(input integer row);
        real now_ns;
        now_ns = $realtime;
        if (!resetting[row])
            island_c[row] = island_c[row] + (current_a[row] + LEAKAGE_A) * (now_ns - updated_ns[row]) * SECONDS_PER_NS;
        updated_ns[row] = now_ns;
        current_a[row] = pd[row];
    endtask

    function automatic real softplus(input real value);
        softplus = value > 30.0 ? value : $ln(1.0 + $exp(value));
    endfunction

    // PD drop that the loop needs once the load leaves saturation
    function automatic real knee_loss(input real column);
        knee_loss = KNEE_LOSS_V * softplus((column - KNEE_V) / KNEE_WIDTH_V);
    endfunction

    // COL for an island charge: charge on Cfb and on the island's own
    // capacitance as PD falls, solved by bisection between the floor and VDDA
    function automatic real ctia_column(input real charge);
        real low, high, middle, held;
        low = COL_BOTTOM_V;
        high = vdda;
        for (int step = 0; step < 50; step++) begin
            middle = 0.5 * (low + high);
            held = CEFF_F * (middle - VSTAR_V) + (CFB_F + CP_F) * knee_loss(middle);
            if (held < charge) low = middle;
            else high = middle;
        end
        ctia_column = 0.5 * (low + high);
    endfunction

    // OUT limited softly at the amplifier's top and bottom
    function automatic real out_limit(input real level);
        real limited;
        limited = OUT_TOP_V - OUT_KNEE_V * softplus((OUT_TOP_V - level) / OUT_KNEE_V);
        out_limit = OUT_BOTTOM_V + OUT_KNEE_V * softplus((limited - OUT_BOTTOM_V) / OUT_KNEE_V);
    endfunction

    // Evaluate the column line and the DDS at the present time
    task automatic evaluate;
        real ctot, held;
        for (int row = 0; row < 32; row++) integrate(row);

        selected_any = 1'b0;
        selected = -1;
        for (int row = 31; row >= 0; row--)
            if (sel_in[row]) begin
                selected_any = 1'b1;
                selected = row;
            end

        // column line: parked at VDDA unless the load is on and a pixel closes the
        // loop; before the first settle row the held bias nodes sit at their
        // power-on levels and the load stays off
        if (!wake || !tx || !selected_any || !settled) begin
            col = vdda;
            pd_level = VSTAR_V;
        end else if (resetting[selected]) begin
            col = VSTAR_V;
            pd_level = VSTAR_V;
        end else begin
            col = ctia_column(island_c[selected]);
            pd_level = VSTAR_V - (col - VSTAR_V) / CTIA_GAIN - knee_loss(col);
        end

        // S1 tracks the column line while it is closed and keeps the level it opens on
        if (s1_closed || (wake && shr)) y = col;
        s1_closed = wake && shr;

        // DDS: auto-zero, then the charge at X with the amplifier's finite gain
        ctot = (1.0 + CH_RATIO) * CH2_F + CX_F;
        if (!wake) begin
            out = vss;
            x = vss;
        end else if (auto_zero) begin
            x = VTRIP_V;
            out = VTRIP_V;
        end else if (hold) begin
            held = (ctot * VTRIP_V * (1.0 + 1.0 / DDS_GAIN) - CH_RATIO * CH2_F * y - x_charge)
                   / (CH2_F + ctot / DDS_GAIN);
            out = out_limit(held);
            x = VTRIP_V - (out - VTRIP_V) / DDS_GAIN;
        end else begin
            out = VTRIP_V;
            x = VTRIP_V;
        end
    endtask

    // Release of M4: the island freezes with the pedestal on it
    task automatic freeze(input integer row);
        integrate(row);
        resetting[row] = 1'b0;
        island_c[row] = PEDESTAL_C;
    endtask

    initial begin
        for (int row = 0; row < 32; row++) begin
            island_c[row] = 0.0;
            updated_ns[row] = 0.0;
            current_a[row] = 0.0;
        end
        resetting = '0;
        auto_zero = 1'b0;
        s1_closed = 1'b0;
        settled = 1'b0;
        col = 0.0;
        y = 0.0;
        x = 0.0;
        x_charge = 0.0;
        out = 0.0;
        #0 evaluate;
    end

    // M4 follows RST, which the row driver holds at VSS while WAKE is low
    for (genvar row = 0; row < 32; row++) begin : rows
        always @(pd[row]) evaluate;

        always @(rst_in[row] or wake) begin
            if (wake && rst_in[row]) begin
                integrate(row);
                resetting[row] = 1'b1;
                island_c[row] = 0.0;
            end else if (resetting[row]) begin
                freeze(row);
            end
            evaluate;
        end
    end

    // AZ opens at SHS falling: X keeps its charge from then on
    always @(shs or wake) begin
        if (wake && shs) begin
            auto_zero = 1'b1;
        end else if (auto_zero) begin
            evaluate;
            auto_zero = 1'b0;
            x_charge = ((1.0 + CH_RATIO) * CH2_F + CX_F) * VTRIP_V - CH_RATIO * CH2_F * y
                       - CH2_F * VREF_V + X_CHARGE_C;
        end
        evaluate;
    end

    // The held nodes land when SETTLE falls with the column awake
    always @(negedge settle) if (wake) settled = 1'b1;

    always @(wake or tx or shr or hold or sel_in or rst_end or vdda or vss) evaluate;

endmodule
