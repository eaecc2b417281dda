# Project scripts
