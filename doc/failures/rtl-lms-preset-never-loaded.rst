LMS testbench passed without moving K
=====================================

The first LMS testbench held lms_en high from reset. K only loads k_init while LMS is off, so it
stayed at its reset value, which was the true gain, and the test passed at once. The testbench
now holds lms_en low for three cycles, and the test also checks that K moved from where it
started toward the true gain.
