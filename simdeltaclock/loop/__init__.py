"""Loop equations"""
