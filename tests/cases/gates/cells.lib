library ("nokit_cells") {
    default_wire_load : "Small" ;
    wire_load("Small") {
      capacitance : 1.42e-05;
      slope : 8.3631;
      fanout_length( 1, 23.2746);
      fanout_length( 2, 32.1136);
      fanout_length( 6, 84.2649);
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pg_pin ("VPWR") { pg_type : "primary_power"; }
        pin ("A") {
            capacitance : 0.0023;
            direction : "input";
        }
        pin ("Y") {
            timing () { related_pin : "A"; }
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("CLK") { direction : "input"; clock : "true"; }
        pin ("D") { direction : "input"; }
        pin ("Q") { direction : "output"; }
        pin ("RESET_B") { direction : "input"; }
    }
    cell ("sky130_fd_sc_hd__nor2_1") {
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("Y") { direction : "output"; }
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        pin ("HI") { direction : "output"; }
        pin ("LO") { direction : "output"; }
    }
}
