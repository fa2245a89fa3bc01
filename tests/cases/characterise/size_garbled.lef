VERSION 5.8 ;
MACRO gripe_efbuf_1
  CLASS CORE ;
  SIZE 4.320 BY ten ;
END gripe_efbuf_1
END LIBRARY
