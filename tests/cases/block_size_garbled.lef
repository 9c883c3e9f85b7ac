VERSION 5.7 ;
MACRO wide_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE wide BY 2.720 ;
  SITE unithd ;
END wide_1
END LIBRARY
