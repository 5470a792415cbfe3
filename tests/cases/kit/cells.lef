VERSION 5.8 ;
SITE coresite
  SIZE 0.054 BY 0.27 ;
END coresite

MACRO NOSIZE_ASAP7_75t_R
  CLASS CORE ;
  ORIGIN 0 0 ;
END NOSIZE_ASAP7_75t_R

MACRO GOOD_ASAP7_75t_R
  CLASS CORE ;
  # SIZE 9 BY 9 ;
  SIZE 0.216 BY 0.27 ;
  PIN A
    DIRECTION INPUT ;
  END A
END GOOD_ASAP7_75t_R

MACRO BADSIZE_ASAP7_75t_R
  SIZE 0.216 x 0.27 ;
END BADSIZE_ASAP7_75t_R

END LIBRARY
