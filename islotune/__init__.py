"""Sizing, layout and extraction of the DACEA position read-out on SKY130."""
