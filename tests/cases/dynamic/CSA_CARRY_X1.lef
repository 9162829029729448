VERSION 5.7 ;
MACRO CSA_CARRY_X1
  CLASS CORE ;
  SIZE 12.48 BY 2.94 ;
END CSA_CARRY_X1
END LIBRARY
