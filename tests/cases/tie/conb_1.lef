# a LEF macro's size line, for the area
MACRO sarco_b__conb_1
  SIZE 1.380 BY 4.080 ;
END sarco_b__conb_1
