// onarow_array8t_16x16 under test, on the buses we, re, d, q and pre_n

`ifdef USE_POWER_PINS
    supply1 vdd;
    supply0 vss;
`endif

    onarow_array8t_16x16 dut (
        .WE0(we[0]), .WE1(we[1]), .WE2(we[2]), .WE3(we[3]), .WE4(we[4]), .WE5(we[5]), .WE6(we[6]), .WE7(we[7]),
        .WE8(we[8]), .WE9(we[9]), .WE10(we[10]), .WE11(we[11]), .WE12(we[12]), .WE13(we[13]), .WE14(we[14]),
        .WE15(we[15]),
        .RE0(re[0]), .RE1(re[1]), .RE2(re[2]), .RE3(re[3]), .RE4(re[4]), .RE5(re[5]), .RE6(re[6]), .RE7(re[7]),
        .RE8(re[8]), .RE9(re[9]), .RE10(re[10]), .RE11(re[11]), .RE12(re[12]), .RE13(re[13]), .RE14(re[14]),
        .RE15(re[15]),
        .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .D4(d[4]), .D5(d[5]), .D6(d[6]), .D7(d[7]),
        .D8(d[8]), .D9(d[9]), .D10(d[10]), .D11(d[11]), .D12(d[12]), .D13(d[13]), .D14(d[14]), .D15(d[15]),
        .Q0(q[0]), .Q1(q[1]), .Q2(q[2]), .Q3(q[3]), .Q4(q[4]), .Q5(q[5]), .Q6(q[6]), .Q7(q[7]),
        .Q8(q[8]), .Q9(q[9]), .Q10(q[10]), .Q11(q[11]), .Q12(q[12]), .Q13(q[13]), .Q14(q[14]), .Q15(q[15]),
        .PRE_N(pre_n)
`ifdef USE_POWER_PINS
      , .VDD(vdd), .VSS(vss)
`endif
    );
