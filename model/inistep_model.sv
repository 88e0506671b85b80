// Inistep real-number model

`timescale 1ns/1ps

module inistep_model (
    input  logic       CLK,
    input  logic       BIT,
    input  logic       RST,
    input  logic       TRK,
    input  logic [4:0] OST,
    input  logic [3:0] RAT,
    output real        VOUT
);

    // Block parameters, from the file named by +params=PATH
    real vrefh, vrefl, vcm;
    real share [0:15];      // C1/(C1+C2) at each ratio switch code (ratio code + 8)
    real vos [0:31];        // OTA input offset in the core at each offset code (offset code + 16)
    real cb;                // capacitance of plate B of C1 besides OUT, over C1+C2
    real q;                 // net step that the switches leave in each share
    real gain, vq;          // OTA DC gain, and the output at which it is balanced
    real b1, b2;            // (C2+Cx)/(C1+C2) and (C1+C2)/(C1+C2+Cx)
    real r, r8;             // settling residue of a phase, cycles 1 to 7 and cycle 8
    real p0, p1, p2;        // hold pedestal, VOUT less OUT at the end of cycle 8
    real vreset;            // level left by the reset cycle at both trim codes 0

    // State
    real v;                 // OUT at the end of the last share, before its X-side switch opens
    real a, offset, vbit, t;
    logic bit_sampled, reset_sampled, tracking;

    // Read the parameters
    initial begin : load
        string path;
        logic [8*16-1:0] name;
        integer file, index, count, seen;
        real value;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "inistep_model: no parameter file, give +params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "inistep_model: cannot open %s", path);
        for (index = 0; index < 16; index = index + 1)
            share[index] = -1.0;
        for (index = 0; index < 32; index = index + 1)
            vos[index] = 1.0e9;
        seen = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %d %f\n", name, index, value);
            if (count != 3)
                $fatal(1, "inistep_model: %s has a line that is not 'name index value'", path);
            seen = seen + 1;
            case (name)
                "vrefh":    vrefh = value;
                "vrefl":    vrefl = value;
                "vcm":      vcm = value;
                "share":    if (index >= 0 && index < 16) share[index] = value;
                            else $fatal(1, "inistep_model: share index %0d is outside 0 to 15", index);
                "vos":      if (index >= 0 && index < 32) vos[index] = value;
                            else $fatal(1, "inistep_model: vos index %0d is outside 0 to 31", index);
                "cb":       cb = value;
                "q":        q = value;
                "gain":     gain = value;
                "vq":       vq = value;
                "b1":       b1 = value;
                "b2":       b2 = value;
                "r":        r = value;
                "r8":       r8 = value;
                "p0":       p0 = value;
                "p1":       p1 = value;
                "p2":       p2 = value;
                "vreset":   vreset = value;
                default:    $fatal(1, "inistep_model: unknown parameter %s in %s", name, path);
            endcase
        end
        $fclose(file);
        if (seen != 63)
            $fatal(1, "inistep_model: %s has %0d lines, not the 63 expected", path, seen);
        for (index = 0; index < 16; index = index + 1)
            if (!(share[index] > 0.0 && share[index] < 1.0))
                $fatal(1, "inistep_model: share %0d is missing or outside 0 to 1", index);
        for (index = 0; index < 32; index = index + 1)
            if (!(vos[index] > -1.0 && vos[index] < 1.0))
                $fatal(1, "inistep_model: vos %0d is missing or outside -1 to 1 V", index);
        if (!(gain > 0.0 && b2 > 0.0))
            $fatal(1, "inistep_model: gain and b2 must be positive");
        v = vcm;
        VOUT = vcm;
        tracking = 1'b0;
    end

    // Phase 1: latch the controls and hold the output at the end of cycle 8
    always @(posedge CLK) begin
        if (tracking)
            VOUT = v + p1*(v - vcm) + p2*(v - vcm)**2 + p0;
        bit_sampled = BIT;
        reset_sampled = RST;
    end

    // Phase 2: share C1 with C2
    always @(negedge CLK) begin
        tracking = TRK;
        a = share[RAT ^ 4'b1000];
        offset = vos[OST ^ 5'b10000];
        vbit = bit_sampled ? vrefh : vrefl;

        // The reset level was measured at both trim codes 0; it reaches the output 1/256 as strong.
        // In a share, plate B brings its own charge of the offset as well as C1's (cb).
        if (reset_sampled) begin
            v = vreset
                + (a - share[8])*(vrefl - vcm)
                + (offset - vos[16]);
        end else begin
            t = (a*vbit + (1.0 - a)*v
                 + (a + cb)*offset
                 + q
                 + (v - vq)*b1/gain
                 + vq/(gain*b2))
                / (1.0 + 1.0/(gain*b2));
            v = t - (tracking ? r8 : r)*(t - v);
        end

        if (tracking)
            VOUT = v;
    end

endmodule
