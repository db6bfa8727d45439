# LEF with no macro
# Deliberate test bug: the file holds only the header.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
END LIBRARY
