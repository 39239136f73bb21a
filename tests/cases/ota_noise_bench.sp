Isebiq OTA noise per phase (test copy)
R1 a 0 1k
.end
