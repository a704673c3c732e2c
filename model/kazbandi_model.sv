// -----------------------------------------------------------------------------
// kazbandi_model.sv    Real-number gain and noise model of Kazbandi
// -----------------------------------------------------------------------------

module kazbandi_model #(
    // corner
    parameter real TEMP_K     = 300.15,
    parameter real RS         = 100.0,

    // input match and transconductance, tt fit
    parameter real F_IN       = 2.44756074e+09,
    parameter real Q_IN       = 1.10574231,
    parameter real R_IN       = 77.1006707,
    parameter real C_IN       = 3.32056908e-13,
    parameter real GM         = 0.0135664981,

    // load tank, one per band code, tt fit
    parameter real F0_0       = 2.65729478e+09,
    parameter real F0_1       = 2.56984783e+09,
    parameter real F0_2       = 2.48598738e+09,
    parameter real F0_3       = 2.41375652e+09,
    parameter real Q_L_0      = 3.46255991,
    parameter real Q_L_1      = 3.57099742,
    parameter real Q_L_2      = 3.66636085,
    parameter real Q_L_3      = 3.76619688,
    parameter real RP_0       = 316.139059,
    parameter real RP_1       = 315.321455,
    parameter real RP_2       = 313.198827,
    parameter real RP_3       = 312.390618,

    // buffer, tt fit
    parameter real AV         = 0.599858941,

    // noise, tt fit
    parameter real R_LOSS     = 21.42931,
    parameter real GAMMA_DEV  = 0.483569395,
    parameter real GAMMA_REST = 0.18164074,
    parameter real VN2_BUF    = 3.04597849e-18,

    // wake-up, seconds from en rising to ready
    // NaN stands for a wake-up time not yet characterised, and ready then
    // stays unknown while en is high.
    parameter real T_WAKE     = 6.75e-07,

    // outputs while not ready, a matched 100 dB attenuator
    parameter real S21_OFF_DB = -100.0,
    parameter real NF_OFF_DB  = 100.0
) (
    input  logic       en,
    input  logic [1:0] code,
    input  real        freq_hz,
    output logic       ready,
    output real        s21_db,
    output real        nf_db
);

    timeunit 1ns;
    timeprecision 1ps;

    localparam real T0_K       = 290.0;
    localparam real BOLTZMANN  = 1.380649e-23;
    localparam real PI         = 3.14159265358979;
    localparam real UNKNOWN    = 0.0 / 0.0;
    localparam bit  WAKE_KNOWN = T_WAKE == T_WAKE && T_WAKE >= 0.0;
    localparam real WAKE_NS    = WAKE_KNOWN ? T_WAKE * 1e9 : 0.0;

    real f0, q_l, rp;
    real omega, x_in, gm_eff, z_load, detune_load;
    real f_loss, f_device, f_rest, f_tank, f_buffer;
    real s21_awake_db, nf_awake_db;
    logic awake;

    // wake-up
    // The rise delay is inertial, so an en pulse shorter than T_WAKE never
    // reaches ready, and a fall or an unknown en reaches it at once.
    always @* begin
        case (en)
            1'b1:    awake = WAKE_KNOWN ? 1'b1 : 1'bx;
            1'b0:    awake = 1'b0;
            default: awake = 1'bx;
        endcase
    end

    assign #(WAKE_NS, 0.0) ready = awake;

    // tank of the selected code
    always @* begin
        case (code)
            2'd0:    begin f0 = F0_0; q_l = Q_L_0; rp = RP_0; end
            2'd1:    begin f0 = F0_1; q_l = Q_L_1; rp = RP_1; end
            2'd2:    begin f0 = F0_2; q_l = Q_L_2; rp = RP_2; end
            2'd3:    begin f0 = F0_3; q_l = Q_L_3; rp = RP_3; end
            default: begin f0 = UNKNOWN; q_l = UNKNOWN; rp = UNKNOWN; end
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
        s21_awake_db = 20.0 * $log10(2.0 * gm_eff * z_load * AV);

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

        nf_awake_db = 10.0 * $log10(1.0 + f_loss + f_device + f_rest + f_tank + f_buffer);
    end

    // outputs
    // Real outputs cannot hold X, so an unknown code or ready gives NaN.
    always @* begin
        if ((^{code, ready}) === 1'bx) begin
            s21_db = UNKNOWN;
            nf_db  = UNKNOWN;
        end else if (ready) begin
            s21_db = s21_awake_db;
            nf_db  = nf_awake_db;
        end else begin
            s21_db = S21_OFF_DB;
            nf_db  = NF_OFF_DB;
        end
    end

endmodule
