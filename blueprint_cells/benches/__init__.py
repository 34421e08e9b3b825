# ------------------------------------------------------------------------------------------------
# benches/__init__.py: post scripts of the channel's benches
# ------------------------------------------------------------------------------------------------
"""Each post script reads what its deck wrote in $SIGNOFF_DIR and prints its figures as
"name = number"."""
