VERSION 5.7 ;
BUSBITCHARS "[]" ;

MACRO inv_case_big
  CLASS CORE ;
  SIZE 0.920 BY 2.720 ;
END inv_case_big

MACRO inv_case
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SITE unithd ;
END inv_case

MACRO no_size_case
  CLASS CORE ;
END no_size_case

MACRO no_end_case
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;

MACRO no_end_case_big
  CLASS CORE ;
  SIZE 2.760 BY 2.720 ;
END no_end_case_big

END LIBRARY
