VERSION 5.8 ;
MACRO gripe_efbuf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE gripe_site ;
END gripe_efbuf_1
END LIBRARY
