// -----------------------------------------------------------------------------
// kazbandi_model_tb.sv    Self-checking testbench of the Kazbandi model
// -----------------------------------------------------------------------------

module kazbandi_model_tb;

    timeunit 1ns;
    timeprecision 1ps;

`ifndef KAZBANDI_CORNER

    initial begin
        $display("kazbandi_model_tb: no corner file was compiled ahead of the testbench");
        $fatal(1);
    end

`else

    localparam real F_START   = 2.2e9;
    localparam real F_STEP    = 5e6;
    localparam int  POINTS    = 101;
    localparam real T_TEST    = 400e-9;
    localparam real TOLERANCE = 2e-6;

    logic       en, en_timed;
    logic [1:0] code;
    real        freq_hz;
    logic       ready, ready_default, ready_timed;
    real        s21_db, s21_default_db, s21_timed_db;
    real        nf_db, nf_default_db, nf_timed_db;

    int         failures;
    int         checks;

    // instances
    kazbandi_model #(`KAZBANDI_PARAMETERS) selected (
        .en      (en),
        .code    (code),
        .freq_hz (freq_hz),
        .ready   (ready),
        .s21_db  (s21_db),
        .nf_db   (nf_db)
    );

    kazbandi_model defaults (
        .en      (en),
        .code    (code),
        .freq_hz (freq_hz),
        .ready   (ready_default),
        .s21_db  (s21_default_db),
        .nf_db   (nf_default_db)
    );

    kazbandi_model #(.T_WAKE(T_TEST)) timed (
        .en      (en_timed),
        .code    (code),
        .freq_hz (freq_hz),
        .ready   (ready_timed),
        .s21_db  (s21_timed_db),
        .nf_db   (nf_timed_db)
    );

    // checks
    function automatic bit is_nan(real value);
        return value != value;
    endfunction

    function automatic bit same(real a, real b);
        return (is_nan(a) && is_nan(b)) || a == b;
    endfunction

    task automatic require(bit condition, string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("kazbandi_model_tb: FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    task automatic require_real(real got, real want, real tolerance, string what);
        require(!is_nan(got) && !is_nan(want) && (got - want <= tolerance) && (want - got <= tolerance),
               $sformatf("%s is %0.9g, expected %0.9g", what, got, want));
    endtask

    function automatic real band_centre(int c);
        case (c)
            0:       return 2.55e9;
            1:       return 2.45e9;
            2:       return 2.40e9;
            default: return 2.35e9;
        endcase
    endfunction

    // defaults against the corner's parameters
    function automatic string differing_parameters();
        string names;
        names = "";
        if (!same(defaults.TEMP_K,      selected.TEMP_K))      names = {names, " TEMP_K"};
        if (!same(defaults.RS,          selected.RS))          names = {names, " RS"};
        if (!same(defaults.F_IN,        selected.F_IN))        names = {names, " F_IN"};
        if (!same(defaults.Q_IN,        selected.Q_IN))        names = {names, " Q_IN"};
        if (!same(defaults.R_IN,        selected.R_IN))        names = {names, " R_IN"};
        if (!same(defaults.C_IN,        selected.C_IN))        names = {names, " C_IN"};
        if (!same(defaults.GM,          selected.GM))          names = {names, " GM"};
        if (!same(defaults.F0_0,        selected.F0_0))        names = {names, " F0_0"};
        if (!same(defaults.F0_1,        selected.F0_1))        names = {names, " F0_1"};
        if (!same(defaults.F0_2,        selected.F0_2))        names = {names, " F0_2"};
        if (!same(defaults.F0_3,        selected.F0_3))        names = {names, " F0_3"};
        if (!same(defaults.Q_L_0,       selected.Q_L_0))       names = {names, " Q_L_0"};
        if (!same(defaults.Q_L_1,       selected.Q_L_1))       names = {names, " Q_L_1"};
        if (!same(defaults.Q_L_2,       selected.Q_L_2))       names = {names, " Q_L_2"};
        if (!same(defaults.Q_L_3,       selected.Q_L_3))       names = {names, " Q_L_3"};
        if (!same(defaults.RP_0,        selected.RP_0))        names = {names, " RP_0"};
        if (!same(defaults.RP_1,        selected.RP_1))        names = {names, " RP_1"};
        if (!same(defaults.RP_2,        selected.RP_2))        names = {names, " RP_2"};
        if (!same(defaults.RP_3,        selected.RP_3))        names = {names, " RP_3"};
        if (!same(defaults.AV,          selected.AV))          names = {names, " AV"};
        if (!same(defaults.R_LOSS,      selected.R_LOSS))      names = {names, " R_LOSS"};
        if (!same(defaults.GAMMA_DEV,   selected.GAMMA_DEV))   names = {names, " GAMMA_DEV"};
        if (!same(defaults.GAMMA_REST,  selected.GAMMA_REST))  names = {names, " GAMMA_REST"};
        if (!same(defaults.VN2_BUF,     selected.VN2_BUF))     names = {names, " VN2_BUF"};
        if (!same(defaults.T_WAKE,      selected.T_WAKE))      names = {names, " T_WAKE"};
        if (!same(defaults.S21_OFF_DB,  selected.S21_OFF_DB))  names = {names, " S21_OFF_DB"};
        if (!same(defaults.NF_OFF_DB,   selected.NF_OFF_DB))   names = {names, " NF_OFF_DB"};
        return names;
    endfunction

    // the corner's own sweep at each band centre
    task automatic check_centres(input real s21_0, nf_0, s21_1, nf_1, s21_2, nf_2, s21_3, nf_3);
        real s21_want [4];
        real nf_want [4];
        s21_want[0] = s21_0;  nf_want[0] = nf_0;
        s21_want[1] = s21_1;  nf_want[1] = nf_1;
        s21_want[2] = s21_2;  nf_want[2] = nf_2;
        s21_want[3] = s21_3;  nf_want[3] = nf_3;
        for (int c = 0; c < 4; c++) begin
            code = c[1:0];
            freq_hz = band_centre(c);
            #1;
            require_real(selected.s21_awake_db, s21_want[c], TOLERANCE, $sformatf("code %0d centre S21", c));
            require_real(selected.nf_awake_db, nf_want[c], TOLERANCE, $sformatf("code %0d centre NF", c));
        end
    endtask

    // ------------------------------------------------------------------------
    // Sweep for the model's command bench
    // ------------------------------------------------------------------------

    task automatic sweep(string path);
        int file;
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("kazbandi_model_tb: cannot write %s", path);
            $fatal(1);
        end
        en = 1'b1;
        code = 2'd0;
        freq_hz = F_START;
        #(selected.WAKE_NS + 1.0);
        if (ready !== 1'b1) begin
            $display("kazbandi_model_tb: ready is %b after the wake-up time, no sweep", ready);
            $fatal(1);
        end
        $fdisplay(file, "code freq_hz s21_db nf_db");
        for (int c = 0; c < 4; c++) begin
            for (int i = 0; i < POINTS; i++) begin
                code    = c[1:0];
                freq_hz = F_START + i * F_STEP;
                #1;
                $fdisplay(file, "%0d %0.1f %0.6f %0.6f", code, freq_hz, s21_db, nf_db);
            end
        end
        $fclose(file);
    endtask

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check_defaults;
        string differing;
        differing = differing_parameters();
        if (`KAZBANDI_CORNER == "tt") begin
            require(differing == "", {"defaults differ from the tt file in", differing});
            for (int c = 0; c < 4; c++) begin
                for (int i = 0; i < POINTS; i += 10) begin
                    code    = c[1:0];
                    freq_hz = F_START + i * F_STEP;
                    #1;
                    require(same(defaults.s21_awake_db, selected.s21_awake_db)
                               && same(defaults.nf_awake_db, selected.nf_awake_db),
                           $sformatf("defaults and tt differ at code %0d, %0.3f GHz", c, freq_hz / 1e9));
                end
            end
        end else begin
            require(differing != "", "the corner file selects the defaults");
        end
    endtask

    task automatic check_wake;
        // asleep, then a pulse shorter than the wake-up time
        code = 2'd1;
        freq_hz = 2.45e9;
        en_timed = 1'b0;
        #10;
        require(ready_timed === 1'b0, "ready is not low with en low");
        require(s21_timed_db == timed.S21_OFF_DB, "S21 is not the floor with en low");
        require(nf_timed_db == timed.NF_OFF_DB, "NF is not its stated value with en low");
        en_timed = 1'b1;
        #(T_TEST * 1e9 / 4);
        en_timed = 1'b0;
        #(T_TEST * 1e9);
        require(ready_timed === 1'b0, "an en pulse shorter than the wake-up time reached ready");

        // wake-up
        en_timed = 1'b1;
        #(T_TEST * 1e9 - 0.002);
        require(ready_timed === 1'b0, "ready rose before the wake-up time");
        require(s21_timed_db == timed.S21_OFF_DB, "S21 left the floor before ready");
        #0.004;
        require(ready_timed === 1'b1, "ready did not rise at the wake-up time");
        require_real(s21_timed_db, timed.s21_awake_db, 0.0, "S21 once ready");
        require_real(nf_timed_db, timed.nf_awake_db, 0.0, "NF once ready");
        require(s21_timed_db > 0.0 && nf_timed_db < 20.0, "the awake figures are not an amplifier's");

        // sleep at once
        #50;
        en_timed = 1'b0;
        #0.001;
        require(ready_timed === 1'b0, "ready did not fall with en");
        require(s21_timed_db == timed.S21_OFF_DB && nf_timed_db == timed.NF_OFF_DB,
               "outputs are not the sleep values after en fell");

        // unknown en
        en_timed = 1'bx;
        #0.001;
        require(ready_timed === 1'bx, "an X en does not give an X ready");
        require(is_nan(s21_timed_db) && is_nan(nf_timed_db), "an X en does not give NaN outputs");
        en_timed = 1'bz;
        #0.001;
        require(ready_timed === 1'bx, "a Z en does not give an X ready");
        en_timed = 1'b1;
        #(T_TEST * 1e9 + 1.0);
        require(ready_timed === 1'b1, "ready did not rise after an X en");
    endtask

    task automatic check_unknown_code;
        logic [1:0] unknown_codes [6];
        unknown_codes[0] = 2'bx0;
        unknown_codes[1] = 2'b0x;
        unknown_codes[2] = 2'bxx;
        unknown_codes[3] = 2'bz1;
        unknown_codes[4] = 2'b1z;
        unknown_codes[5] = 2'bzz;
        en_timed = 1'b1;
        freq_hz = 2.45e9;
        #(T_TEST * 1e9 + 1.0);
        foreach (unknown_codes[i]) begin
            code = unknown_codes[i];
            #1;
            require(is_nan(s21_timed_db) && is_nan(nf_timed_db),
                   $sformatf("code %b gives %0g dB and %0g dB, not NaN", code, s21_timed_db, nf_timed_db));
        end
        code = 2'd2;
        #1;
        require(!is_nan(s21_timed_db) && !is_nan(nf_timed_db), "a known code after an X one gives NaN");
        en_timed = 1'b0;
        code = 2'bx1;
        #1;
        require(is_nan(s21_timed_db), "an X code in sleep does not give NaN");
    endtask

    task automatic check_corner;
        en = 1'b0;
        code = 2'd0;
        freq_hz = 2.55e9;
        #10;
        require(ready === 1'b0 && s21_db == selected.S21_OFF_DB, "the corner's model is not asleep with en low");
        en = 1'b1;
        if (selected.WAKE_KNOWN) begin
            if (selected.WAKE_NS > 0.002) begin
                #(selected.WAKE_NS - 0.002);
                require(ready === 1'b0, "the corner's ready rose early");
            end
            #0.004;
            require(ready === 1'b1, "the corner's ready did not rise at its T_WAKE");
            $display("kazbandi_model_tb: %s wakes in %0.3f ns", `KAZBANDI_CORNER, selected.WAKE_NS);
        end else begin
            #1000;
            require(ready === 1'bx && is_nan(s21_db), "an unknown T_WAKE does not give an X ready");
            $display("kazbandi_model_tb: %s has no wake-up time, ready stays X with en high", `KAZBANDI_CORNER);
        end
`ifdef KAZBANDI_CENTRES
        check_centres(`KAZBANDI_CENTRES);
`else
        require(1'b0, "the corner file holds no centre values");
`endif
        en = 1'b0;
        #1;
    endtask

    // ------------------------------------------------------------------------
    // Main
    // ------------------------------------------------------------------------

    initial begin
        string path;
        failures = 0;
        checks = 0;
        en = 1'b0;
        en_timed = 1'b0;
        code = 2'd0;
        freq_hz = 2.45e9;

        if ($value$plusargs("out=%s", path)) begin
            sweep(path);
            $finish;
        end

        check_defaults;
        check_wake;
        check_unknown_code;
        check_corner;

        if (failures > 0) begin
            $display("kazbandi_model_tb: %s: %0d of %0d checks failed", `KAZBANDI_CORNER, failures, checks);
            $fatal(1);
        end
        $display("kazbandi_model_tb: %s: %0d checks passed", `KAZBANDI_CORNER, checks);
        $finish;
    end

`endif

endmodule
