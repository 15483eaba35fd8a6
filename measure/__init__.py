"""ANSLO measurement scripts"""
