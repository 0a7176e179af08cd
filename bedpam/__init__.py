"""bedpam: PAM-4 segmented-MZM transmitter front end on SKY130."""
