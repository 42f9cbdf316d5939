// a bench's check and its xorshift stream; the bench declares checks, failures and rng (its seed)
    task automatic check(input string what, input bit ok);
        checks++;
        if (!ok) begin
            failures++;
            if (failures < 20) $display("  FAIL %s", what);
        end
    endtask

    function automatic int unsigned rand32();
        rng ^= rng << 13;
        rng ^= rng >> 17;
        rng ^= rng << 5;
        return rng;
    endfunction
