"""Icor: DCVSL standard cells retargeted onto a 3.33 um SKY130 template."""
