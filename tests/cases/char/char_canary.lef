#------------------------------------------------------------------------------
# char_canary.lef   Outline of the test canary flip-flop
#------------------------------------------------------------------------------

VERSION 5.7 ;
MACRO char_canary
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 23.000 BY 2.720 ;
  SITE unithd ;
END char_canary
END LIBRARY
