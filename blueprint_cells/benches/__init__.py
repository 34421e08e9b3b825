"""Post scripts of the channel's benches (architecture, section 7): each reads what its deck wrote in
$SIGNOFF_DIR and prints its figures as "name = number"."""
