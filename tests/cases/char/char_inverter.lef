#------------------------------------------------------------------------------
# char_inverter.lef   Outline of the test inverter
#------------------------------------------------------------------------------

VERSION 5.7 ;
MACRO char_inverter
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END char_inverter
END LIBRARY
