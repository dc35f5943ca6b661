"""Maazo behavioural model"""
