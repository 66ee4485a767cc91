MACRO sky130_fd_sc_hd__buf_2
  CLASS CORE ;
  SIZE 1.840 BY 2.720 ;
END sky130_fd_sc_hd__buf_2
