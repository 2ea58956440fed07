# LEF of cinaudit's test cells (tests/cases/cinaudit_test.lib): sizes only, for their area.
VERSION 5.7 ;
MACRO cinaudit_test__cap2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 2.72 ;
  SITE unithd ;
END cinaudit_test__cap2
MACRO cinaudit_test__cvar
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 2.72 ;
  SITE unithd ;
END cinaudit_test__cvar
MACRO cinaudit_test__miller_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 2.72 ;
  SITE unithd ;
END cinaudit_test__miller_inv
MACRO cinaudit_test__miller_buf
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 2.72 ;
  SITE unithd ;
END cinaudit_test__miller_buf
MACRO cinaudit_test__held_bump
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 2.72 ;
  SITE unithd ;
END cinaudit_test__held_bump
MACRO cinaudit_test__held_slow
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 2.72 ;
  SITE unithd ;
END cinaudit_test__held_slow
MACRO cinaudit_test__lost_hold
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 2.72 ;
  SITE unithd ;
END cinaudit_test__lost_hold
MACRO cinaudit_test__zcap2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 2.72 ;
  SITE unithd ;
END cinaudit_test__zcap2
END LIBRARY
