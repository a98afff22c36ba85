VERSION 5.7 ;
MACRO cml_buf_x1
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
END cml_buf_x1
END LIBRARY
