// Dotaper ORFS demonstration design (issue 14): an 8-bit magnitude comparator with a
// threshold window, as a 3.3 V control block would use it (e.g. a supply monitor code
// against two limits). Combinational only: the library has no flip-flop yet.
// id is a constant code, so that synthesis places tie cells.
module cmp8 (
    input  [7:0] a,      // measured code
    input  [7:0] lo,     // lower limit
    input  [7:0] hi,     // upper limit
    input        en,     // enable; outputs low when 0
    output       below,  // a < lo
    output       above,  // a > hi
    output       inside, // lo <= a <= hi
    output       equal,  // a == lo
    output [1:0] id      // block id 2'b10
);
    assign below  = en & (a < lo);
    assign above  = en & (a > hi);
    assign inside = en & ~(a < lo) & ~(a > hi);
    assign equal  = en & (a == lo);
    assign id     = 2'b10;
endmodule
