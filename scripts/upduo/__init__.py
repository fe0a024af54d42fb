"""Upduo script support: kit check, rule table, template spec, tolerance gates, run folders."""
