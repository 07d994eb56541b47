// Real-number model of the humtrim macro, for the sequencer's benches and the model bench, not for synthesis.
// A CLK rise with PD low reads the word at A from the code file and drives it on D one access time later, and
// power-down clamps D low. MR, taken with A, selects the margin read, in which every discharging bitline also
// carries its keeper's current. The access time and a read's supply charge are sums of one term for each block, with
// values from the block benches of one corner (PARAM_FILE) or of the typical corner when no file is given.
// The supply charge is kept as a real, with leakage while powered and in power-down and the gated rail's charge
// at each release. WORDS = 32 is humtrim32, whose row holds two words behind a column mux: every zero of both
// words discharges its bitline, and only the selected word's bits reach the sense stage through the mux.

`timescale 1ns / 1ps

module humtrim_model #(
    parameter string CODE_FILE  = "codes/trim.hex",
    parameter string PARAM_FILE = "",
    parameter int    WORDS      = 16,
    localparam int   ADDRESS_BITS = $clog2(WORDS)
) (
    input  logic                    PD,
    input  logic                    CLK,
    input  logic [ADDRESS_BITS-1:0] A,
    input  logic                    MR,
    output logic [15:0]             D
);

    if (WORDS != 16 && WORDS != 32)
        $error("humtrim_model: WORDS must be 16 or 32");

    localparam bit MUX = WORDS == 32;

    localparam real ADDRESS_SETUP_NS = 5.0;
    localparam real ADDRESS_HOLD_NS  = 5.0;

    // corner parameters, the typical corner's until PARAM_FILE replaces them
    real vdd_v       = 1.80;    // supply of the corner
    real t_ctrl_ns   = 0.46;    // control bench: CLK to WLEN
    real t_dec_ns    = 0.23;    // decoder bench: WLEN to the dummy word line
    real c_rbl_ff    = 22.8;    // replica bench: replica bitline, restore charge over its swing
    real v_trip_v    = 0.96;    // trip bench: trip point of the sense inverter, twin of the detector
    real i_cell_ua   = 108.0;   // bitline bench: mean cell current, word-line rise to its bitline at the trip point
    real t_det_ns    = 0.16;    // replica bench: detector input at the trip point to RDONE
    real t_strobe_ns = 0.07;    // control bench: RDONE to SAE
    real t_out_ns    = 0.44;    // bitline bench, sense stage: SAE to the last D at VDD/2 into its load
    real q_ctrl_fc   = 289.0;   // control bench: CLK buffer, flops, PRE_N, WLEN, SAE
    real q_dec_fc    = 172.0;   // decoder bench: predecode, one word line and the dummy row
    real c_bl_ff     = 9.5;     // bitline bench: a data bitline, restore charge over its swing
    real q_bit_fc    = 4.4;     // bitline bench, sense stage: an inverter following its bitline down and back
    real q_rbl_fc    = 76.0;    // replica bench: replica bitline restore and detector
    real q_sense_fc  = 199.0;   // bitline bench, sense stage: strobe and sixteen latches, no output changing
    real q_out_fc    = 14.5;    // bitline bench, sense stage: one output changing into its load
    real i_on_ua     = 0.038;   // every block bench: idle current of each block, summed
    real i_pd_na     = 0.008;   // header bench: whole-macro current in power-down
    real c_vddv_pf   = 8.4;     // header bench: charge of the gated rail at release, over VDD
    real t_rail_ns   = 64.0;    // header bench: release to the gated rail within 5% of VDD
    real i_keep_ua   = 18.0;    // keeper bench: a keeper's current into a discharged bitline
    real t_release_ns = 0.25;   // control bench: RDONE to WLEN falling, which ends the word line
    real q_margin_fc = 130.0;   // control bench: KEEP_N and the keepers' gates, charged once a margin read

    // column mux, humtrim32 only
    real t_mux_ns    = MUX ? 0.066 : 0.0;   // replica bench: RBL to RSB through the always-on gate, at the trip point
    real c_mux_ff    = MUX ? 4.7 : 0.0;     // mux bench: the sense input and gates behind a selected bitline
    real q_select_fc = MUX ? 57.6 : 0.0;    // control bench: both select lines and the mux's gates, once A0 changes

    // supply charge
    real    charge      = 0.0;
    real    read_charge = 0.0;
    real    leak_charge = 0.0;
    real    wake_charge = 0.0;
    real    charge_time = 0.0;
    int     reads       = 0;
    real    access_ns   = 0.0;
    real    read_pj     = 0.0;

    logic [15:0] words [0:WORDS-1];
    logic [15:0] latched;
    logic [15:0] pending;
    int          sequence_number = 0;
    real         release_time = -1.0e9;
    real         address_time = -1.0e9;
    real         clock_time   = -1.0e9;
    logic        read_open    = 1'b0;
    bit          powered      = 1'b0;
    logic        select       = 1'bx;

    // parameter file
    localparam int PARAMETERS = 26;

    string parameter_names [PARAMETERS] = '{
        "vdd_v", "t_ctrl_ns", "t_dec_ns", "c_rbl_ff", "v_trip_v", "i_cell_ua", "t_det_ns", "t_strobe_ns",
        "t_out_ns", "q_ctrl_fc", "q_dec_fc", "c_bl_ff", "q_bit_fc", "q_rbl_fc", "q_sense_fc", "q_out_fc",
        "i_on_ua", "i_pd_na", "c_vddv_pf", "t_rail_ns", "i_keep_ua", "t_release_ns",
        "q_margin_fc", "t_mux_ns", "c_mux_ff", "q_select_fc"
    };

    // Icarus does not compare strings in a case statement, so the names are looked up in a list.
    function automatic int parameter_index(input string name);
        for (int i = 0; i < PARAMETERS; i++) if (parameter_names[i] == name) return i;
        return -1;
    endfunction

    task automatic set_parameter(input int index, input real value);
        case (index)
            0:  vdd_v       = value;
            1:  t_ctrl_ns   = value;
            2:  t_dec_ns    = value;
            3:  c_rbl_ff    = value;
            4:  v_trip_v    = value;
            5:  i_cell_ua   = value;
            6:  t_det_ns    = value;
            7:  t_strobe_ns = value;
            8:  t_out_ns    = value;
            9:  q_ctrl_fc   = value;
            10: q_dec_fc    = value;
            11: c_bl_ff     = value;
            12: q_bit_fc    = value;
            13: q_rbl_fc    = value;
            14: q_sense_fc  = value;
            15: q_out_fc    = value;
            16: i_on_ua     = value;
            17: i_pd_na     = value;
            18: c_vddv_pf   = value;
            19: t_rail_ns   = value;
            20: i_keep_ua   = value;
            21: t_release_ns = value;
            22: q_margin_fc = value;
            23: t_mux_ns    = value;
            24: c_mux_ff    = value;
            25: q_select_fc = value;
        endcase
    endtask

    // One "name value" a line; blank lines and lines starting with # are skipped.
    task automatic read_parameters(input string path);
        int    fd, count, index;
        string line, name, extra;
        real   value;
        bit    seen [PARAMETERS];

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "humtrim_model: cannot open parameter file %s", path);
        foreach (seen[i]) seen[i] = 1'b0;

        while ($fgets(line, fd) > 0) begin
            name = "";
            extra = "";
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
            if (count != 2) $fatal(1, "humtrim_model: %s: bad line: %s", path, line);
            index = parameter_index(name);
            if (index < 0) $fatal(1, "humtrim_model: %s: unknown parameter %s", path, name);
            if (seen[index]) $fatal(1, "humtrim_model: %s: %s given twice", path, name);
            seen[index] = 1'b1;
            set_parameter(index, value);
        end
        $fclose(fd);

        foreach (seen[i])
            if (!seen[i]) $fatal(1, "humtrim_model: %s: %s missing", path, parameter_names[i]);
    endtask

    // access time, one term a block (fF V / uA comes out in ns)
    // In humtrim32 the detector looks at the replica bitline through the mux's always-on gate.
    function automatic real replica_ns();
        return c_rbl_ff * (vdd_v - v_trip_v) / i_cell_ua + t_mux_ns + t_det_ns;
    endfunction

    function automatic real access_time_ns();
        return t_ctrl_ns + t_dec_ns + replica_ns() + t_strobe_ns + t_out_ns;
    endfunction

    // Margin read: a discharging bitline is pulled down by I_cell - I_k, and the strobe, timed by the
    // replica without a keeper, does not wait for it. A bitline still above the trip point at the strobe
    // reads 1.
    function automatic bit bitline_in_time(input bit margin);
        real current_ua;
        current_ua = i_cell_ua - (margin ? i_keep_ua : 0.0);
        if (current_ua <= 0.0) return 1'b0;
        return (c_bl_ff + c_mux_ff) * (vdd_v - v_trip_v) / current_ua + t_mux_ns < replica_ns() + t_strobe_ns;
    endfunction

    // KEEP_N follows the dummy row, high for the replica's time and the release of WLEN, and a keeper draws
    // little until its bitline is down, about half the bitline's fall into the read.
    function automatic real keeper_ns();
        return replica_ns() + t_release_ns - c_bl_ff * vdd_v / i_cell_ua / 2.0;
    endfunction

    // supply charge of one read, one term a block
    // Bitlines swing fully, so a bitline that the row discharges costs C_bl VDD. Every zero of the open row
    // discharges (bitlines), but only the selected word's zeros (zeros) pull the mux's output and a sense
    // inverter with them. A margin read swings KEEP_N once and adds I_k over the keepers' on time for every
    // bitline that the row discharges.
    function automatic real read_charge_c(input int bitlines, input int zeros, input int toggles, input bit margin,
                                          input bit select_change);
        real q_bl_fc, q_keep_fc, q_ctrl_read_fc;
        q_bl_fc = c_bl_ff * vdd_v;
        q_keep_fc = margin ? i_keep_ua * keeper_ns() : 0.0;
        q_ctrl_read_fc = q_ctrl_fc + (margin ? q_margin_fc : 0.0) + (select_change ? q_select_fc : 0.0);
        return (q_ctrl_read_fc + q_dec_fc + bitlines * (q_bl_fc + q_keep_fc) + zeros * (c_mux_ff * vdd_v + q_bit_fc)
            + q_rbl_fc + q_sense_fc + toggles * q_out_fc) * 1.0e-15;
    endfunction

    // leakage since the last event
    function automatic real leakage_current();
        return powered ? i_on_ua * 1.0e-6 : i_pd_na * 1.0e-9;
    endfunction

    function automatic real supply_charge();
        return charge + leakage_current() * ($realtime - charge_time) * 1.0e-9;
    endfunction

    function automatic real supply_energy();
        return supply_charge() * vdd_v;
    endfunction

    task automatic sync_charge();
        leak_charge += leakage_current() * ($realtime - charge_time) * 1.0e-9;
        charge = read_charge + leak_charge + wake_charge;
        charge_time = $realtime;
    endtask

    function automatic int count_ones(input logic [15:0] bits);
        int n = 0;
        for (int i = 0; i < 16; i++) if (bits[i] !== 1'b0) n++;
        return n;
    endfunction

    // power-down and release
    // The rail charges only on a change to powered, so PD low from time 0 counts as one release.
    task automatic follow_power();
        bit now_powered;
        now_powered = (PD === 1'b0);
        sync_charge();
        if (now_powered && !powered) begin
            wake_charge += c_vddv_pf * 1.0e-12 * vdd_v;
            charge = read_charge + leak_charge + wake_charge;
            release_time = $realtime;
        end
        powered = now_powered;
        select = 'x;
        latched = 'x;
        read_open = 1'b0;
        sequence_number++;
    endtask

    initial begin
        if (PARAM_FILE != "") read_parameters(PARAM_FILE);
        $readmemh(CODE_FILE, words);
        for (int w = 0; w < WORDS; w++)
            if ($isunknown(words[w])) $fatal(1, "humtrim_model: %s: word %0d missing or not hex", CODE_FILE, w);
        if (!MUX && (t_mux_ns != 0.0 || c_mux_ff != 0.0 || q_select_fc != 0.0))
            $fatal(1, "humtrim_model: %s: mux terms given for the 16-word macro, which has no mux", PARAM_FILE);
        latched = 'x;
        #0 follow_power();
    end

    always @(PD) follow_power();

    // An address or MR change inside the hold window spoils the read in flight.
    always @(A or MR) begin
        address_time = $realtime;
        if (read_open && $realtime - clock_time < ADDRESS_HOLD_NS) pending = 'x;
    end

    // The word is driven one access time after the edge by a thread of its own, so a later edge or a
    // power-down cancels it through the sequence number.
    task automatic finish_read(input int mine, input real delay_ns);
        fork
            begin
                #(delay_ns);
                if (mine == sequence_number) begin
                    latched = pending;
                    read_open = 1'b0;
                end
            end
        join_none
    endtask

    always @(posedge CLK) begin : read
        logic [15:0] word, previous, neighbour;
        int          zeros, bitlines, toggles;
        bit          margin, select_change;

        if (PD === 1'b0) begin
            sync_charge();
            margin = (MR === 1'b1);
            word = $isunknown(A) ? 16'hxxxx : words[A];
            neighbour = MUX ? ($isunknown(A) ? 16'hxxxx : words[A ^ 1]) : 16'hffff;
            if ($isunknown(MR)) word = 'x;
            if ($realtime - address_time < ADDRESS_SETUP_NS) word = 'x;
            if ($realtime - release_time < t_rail_ns) word = 'x;
            if (!bitline_in_time(margin)) word = 'x;

            // An output that the clamp held low counts as changing.
            previous = $isunknown(latched) ? 16'h0000 : latched;
            zeros = 16 - count_ones(word);
            bitlines = zeros + 16 - count_ones(neighbour);
            toggles = count_ones(word ^ previous);
            select_change = MUX && select !== A[0];
            select = A[0];
            access_ns = access_time_ns();
            read_pj = read_charge_c(bitlines, zeros, toggles, margin, select_change) * vdd_v * 1.0e12;
            read_charge += read_charge_c(bitlines, zeros, toggles, margin, select_change);
            charge = read_charge + leak_charge + wake_charge;
            reads++;

            sequence_number++;
            pending = word;
            clock_time = $realtime;
            read_open = 1'b1;
            finish_read(sequence_number, access_ns);
        end else if (PD !== 1'b1) begin
            latched = 'x;
        end
    end

    assign D = (PD === 1'b1) ? 16'h0000 : (PD === 1'b0) ? latched : 16'hxxxx;

endmodule
