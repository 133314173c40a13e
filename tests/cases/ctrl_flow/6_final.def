VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN lna_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
COMPONENTS 10 ;
    - _0_ sky130_fd_sc_hd__inv_1 + PLACED ( 5520 5440 ) N ;
    - _1_ sky130_fd_sc_hd__nor2_1 + PLACED ( 6900 5440 ) N ;
    - _2_ sky130_fd_sc_hd__nor2b_1 + PLACED ( 8280 5440 ) N ;
    - _3_ sky130_fd_sc_hd__nor2b_1 + PLACED ( 10120 5440 ) N ;
    - _4_ sky130_fd_sc_hd__nor2b_1 + PLACED ( 11960 5440 ) N ;
    - output1 sky130_fd_sc_hd__buf_2 + PLACED ( 5520 8160 ) FS ;
    - output2 sky130_fd_sc_hd__buf_2 + PLACED ( 7360 8160 ) FS ;
    - TAP_TAPCELL_ROW_0_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 5060 5440 ) N ;
    - DECAP_0 sky130_fd_sc_hd__decap_3 + PLACED ( 9200 8160 ) FS ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_1 + PLACED ( 13800 5440 ) N ;
END COMPONENTS
END DESIGN
