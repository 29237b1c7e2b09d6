VERSION 5.7 ;
MACRO first_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END first_1
MACRO second_1
  CLASS CORE ;
  SIZE 2.760 BY 2.720 ;
END second_1
MACRO garbled_1
  CLASS CORE ;
  SIZE 2.76O BY 2.720 ;
END garbled_1
END LIBRARY
