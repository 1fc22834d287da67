/* the parts of a Liberty file that the wire-load estimate reads; made-up numbers */
library (nokit) {
    capacitive_load_unit(1.0000000000, "pf");
    wire_load("Big") {
      capacitance : 1.0e-03;
      slope : 1.0;
      fanout_length( 1, 1.0);
    }
    wire_load("Small") {
      capacitance : 1.0e-05;
      resistance : 0.1;
      slope : 5.0;
      fanout_length( 1, 10.0);
      fanout_length( 2, 20.0);
    }
    default_wire_load : "Small" ;
}
