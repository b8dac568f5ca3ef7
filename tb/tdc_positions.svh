// ------------------------------------------------------------------
// tdc_positions.svh  Grid position of each threshold
// ------------------------------------------------------------------
// Threshold k sits at arbiter (i, j), and k = 0 is the sign arbiter (2,3).

function automatic int position_i(int k);
    int table_i [16] = '{2, 0, 1, 2, 3, 1, 2, 3, 4, 2, 3, 4, 5, 3, 4, 5};
    return table_i[k];
endfunction

function automatic int position_j(int k);
    int table_j [16] = '{3, 0, 1, 2, 3, 0, 1, 2, 3, 0, 1, 2, 3, 0, 1, 2};
    return table_j[k];
endfunction
