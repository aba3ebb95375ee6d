Design failures
===============

Each note gives a failure met while the converter was designed, its cause and its fix. The runs named are those that showed it.
