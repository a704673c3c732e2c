// -----------------------------------------------------------------------------
// kazbandi_model.sv    Real-number gain and noise model of Kazbandi
// -----------------------------------------------------------------------------

module kazbandi_model #(
    // corner
    parameter real TEMP_K     = 300.15,
    parameter real RS         = 100.0,

    // input match and transconductance
    parameter real F_IN       = 2.45e9,
    parameter real Q_IN       = 2.0,
    parameter real R_IN       = 100.0,
    parameter real C_IN       = 200e-15,
    parameter real GM         = 30e-3,

    // load tank, one per band code
    parameter real F0_0       = 2.55e9,
    parameter real F0_1       = 2.45e9,
    parameter real F0_2       = 2.40e9,
    parameter real F0_3       = 2.35e9,
    parameter real Q_L_0      = 8.0,
    parameter real Q_L_1      = 8.0,
    parameter real Q_L_2      = 8.0,
    parameter real Q_L_3      = 8.0,
    parameter real RP_0       = 400.0,
    parameter real RP_1       = 400.0,
    parameter real RP_2       = 400.0,
    parameter real RP_3       = 400.0,

    // buffer
    parameter real AV         = 0.7,

    // noise
    parameter real R_LOSS     = 10.0,
    parameter real GAMMA_DEV  = 1.0,
    parameter real GAMMA_REST = 0.1,
    parameter real VN2_BUF    = 1e-18
) (
    input  logic [1:0] code,
    input  real        freq_hz,
    output real        s21_db,
    output real        nf_db
);

    localparam real T0_K      = 290.0;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real PI        = 3.14159265358979;

    real f0, q_l, rp;
    real omega, x_in, gm_eff, z_load, detune_load;
    real f_loss, f_device, f_rest, f_tank, f_buffer;

    // tank of the selected code
    always @* begin
        case (code)
            2'd0:    begin f0 = F0_0; q_l = Q_L_0; rp = RP_0; end
            2'd1:    begin f0 = F0_1; q_l = Q_L_1; rp = RP_1; end
            2'd2:    begin f0 = F0_2; q_l = Q_L_2; rp = RP_2; end
            default: begin f0 = F0_3; q_l = Q_L_3; rp = RP_3; end
        endcase
    end

    always @* begin
        omega = 2.0 * PI * freq_hz;

        // input match, |Rs + Zin| = (Rs + R_in) |1 + j Q_in (f/f_in - f_in/f)|
        x_in = Q_IN * (freq_hz / F_IN - F_IN / freq_hz);

        // drain current per source volt, gm Vc / Vs = gm / (w C_in |Rs + Zin|)
        gm_eff = GM / (omega * C_IN * (RS + R_IN) * $sqrt(1.0 + x_in * x_in));

        // load tank, |Z_L| = Rp / |1 + j Q_L (f/f0 - f0/f)|
        detune_load = q_l * (freq_hz / f0 - f0 / freq_hz);
        z_load = rp / $sqrt(1.0 + detune_load * detune_load);

        // transducer gain between equal ports, S21 = 2 Gm_eff Z_L Av
        s21_db = 20.0 * $log10(2.0 * gm_eff * z_load * AV);

        // gate and inductor losses, (T / T0) R_loss / Rs
        f_loss = (TEMP_K / T0_K) * R_LOSS / RS;

        // input devices, 4 k T gamma gm / (|Gm_eff|^2 4 k T0 Rs)
        f_device = (TEMP_K / T0_K) * GAMMA_DEV * GM / (gm_eff * gm_eff * RS);

        // cascode, bias and wells, same form
        f_rest = (TEMP_K / T0_K) * GAMMA_REST * GM / (gm_eff * gm_eff * RS);

        // tank, 4 k T / Rp referred through Gm_eff
        f_tank = (TEMP_K / T0_K) / (rp * gm_eff * gm_eff * RS);

        // buffer, its input noise referred through Gm_eff Z_L
        f_buffer = VN2_BUF / (gm_eff * gm_eff * z_load * z_load * 4.0 * BOLTZMANN * T0_K * RS);

        nf_db = 10.0 * $log10(1.0 + f_loss + f_device + f_rest + f_tank + f_buffer);
    end

endmodule
