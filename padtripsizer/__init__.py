"""Sizing, views and layout of the porbod supply monitor and the ldo regulator on SKY130."""
