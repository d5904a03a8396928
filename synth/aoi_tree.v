// AOI tree of the mapping check
module aoi_tree (
    input  a, b, c, d, e, f, g, h, i, j, k, l, m,
    output y, z
);
    // Combine the primary inputs
    wire p = ~((a & b) | c);
    wire q = ~((d & e) | f);
    wire r = ~((g & h) | i);

    // Combine the first level
    wire s = ~((p & q) | r);

    // Drive both outputs, z from p as well
    assign y = ~((s & j) | k);
    assign z = ~((l & m) | p);
endmodule
